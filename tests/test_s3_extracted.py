"""Extracted S3 against the design code, in ngspice"""

import pytest

from southtile.design import s3_check

# s3_check runs signoff extract and signoff sim in the project's build folder
pytestmark = pytest.mark.xdist_group("signoff")


def test_extracted_s3_q_within_two_percent_of_the_design_code():
    found = s3_check.run()
    model, bench = found["model"], found["bench"]
    error, ok = s3_check.compare(model[0], bench[0])
    print(f"S3 at {s3_check.Point().corner}, code {s3_check.Point().code}: Q {model[0]:.4f} from the design code with "
          f"the switches, {bench[0]:.4f} from ngspice, {error * 100:+.2f} %; pole frequency {model[1] / 1e6:.4f} "
          f"against {bench[1] / 1e6:.4f} MHz", flush=True)
    assert ok
