* Resistance of the 8-unit string and ratio of the 13-unit string to it

* Drive each string with 0.1 V, small enough that the voltage coefficient stays under 0.01 %
Va8 a8 0 0.1
X8 a8 0 0 gallery_string_20k
Va13 a13 0 0.1
X13 a13 0 tap 0 gallery_string_13_tap

.control
set num_threads=1
op
let r8 = 0.1 / (-i(va8)) / 1000
let r13 = 0.1 / (-i(va13)) / 1000
let ratio_13_8 = r13 / r8
let tap_fraction = v(tap) / 0.1
print r8 r13 ratio_13_8 tap_fraction
.endc
.end
