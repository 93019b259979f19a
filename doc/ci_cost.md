# Cost of a CI run

`.ci/run` sets up .venv, draws the views and runs `make test` on a clean clone. It must end within an hour on 2 cores, and the filter's layout, once extracted, will make every filter bench dearer. This page gives where the time goes today, how you measure it, and the forecast for the extracted filter.

## Measuring a run

After a sign-off run you print its cost with

```sh
.venv/bin/python -m southtile.bench.costs build/signoff/if_filter
```

It prints the seconds of each check from report.json and, for each bench of the spec check, the runs and their seconds. A run counts from the writing of its deck, run.sp, to the last write of its log. signoff lays out every run folder before the first run starts, so the other files of a folder say nothing of when its run began. On 2 cores signoff runs two decks at a time, each on a core of its own, so a bench's seconds are core-seconds, and the spec check's time is about half of their sum.

At one point the tool was held against the wall clock. `signoff sim signoff/if_filter.toml ota_dc --corner tt,ss --samples 0 -j 1` on one core took 18.8 s, and the tool gives its two runs 16.3 s, the rest being signoff's own start-up.

Times on this machine repeat only to about 15 %. The same unit tests took 253 s and 362 s of CPU time in two runs on an otherwise idle machine, and ota_dc's 97 unchanged runs took 695 s in the `.ci/run` of f5338bc and 872 s in that of 1b7b03e, whose runs in all took 37 min 9 s and 37 min 13 s. Newton iterations repeat exactly, so the bench changes below are compared by them and the runs in all by their minutes.

## The run on 2 cores

Both runs are `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`. Before is a201963, whose run shared the machine with other jobs on the other cores. After is e4ab7b3, on an otherwise idle machine.

| Part | Before | After |
|---|---|---|
| Set-up, .venv and views | 41 s | 33 s |
| Unit tests | 383 s on one core | 156 s on two, the whole design check among them |
| `make check-design` | 100 s | not run, its two halves are unit tests |
| Pattern, wiring and ring checks | 2 s | 3 s |
| `signoff run`, spec check | 2068 s | 1451 s |
| `signoff run`, faults | 149 s | 152 s |
| `signoff run`, drc, lvs, pex, lef and rebuilt, beside the spec check | 13, 34, 42, 2 and 2 s | 12, 45, 60, 2 and 1 s |
| `.ci/run` in all | 45 min 44 s | 29 min 55 s |

## Benches

Runs and seconds are from the run folders of the two runs above (`python -m southtile.bench.costs`).

| Bench | Runs | Seconds a run, before | Seconds a run, after | Seconds in all, before | Seconds in all, after |
|---|---|---|---|---|---|
| startup | 10 | 154.3 | 98.6 | 1543 | 986 |
| ota_dc | 97 | 8.9 | 2.0 | 860 | 194 |
| dc | 97 | 5.3 | 5.6 | 510 | 544 |
| cm_step | 7 | 38.4 | 29.6 | 269 | 207 |
| ota_startup_s1 | 9 | 24.5 | 21.2 | 220 | 191 |
| ac | 7 | 19.0 | 18.9 | 133 | 132 |
| ota_startup_s3 | 9 | 14.5 | 13.5 | 130 | 122 |
| cap_code | 7 | 17.3 | 20.7 | 121 | 145 |
| ota_balance | 7 | 10.9 | 8.0 | 76 | 56 |
| ota_startup_held | 7 | 5.5 | 4.2 | 38 | 30 |
| ota_ac_s1 | 14 | 2.2 | 3.0 | 31 | 42 |
| ota_ac_s3_lossless | 14 | 2.2 | 2.4 | 30 | 33 |
| ota_ac_s3_damped | 14 | 1.9 | 2.5 | 27 | 34 |
| ota_ac_s2_lossless | 14 | 1.9 | 2.1 | 27 | 30 |
| ota_release | 7 | 3.8 | 3.9 | 26 | 27 |
| ota_ac_s2_damped | 14 | 1.7 | 2.2 | 24 | 31 |
| ota_cm_step | 7 | 2.2 | 2.4 | 16 | 17 |
| mirror | 7 | 0.2 | 0.2 | 2 | 1 |
| pair_caps | 7 | 0.2 | 0.2 | 2 | 2 |
| res_string | 7 | 0.2 | 0.2 | 1 | 2 |
| ota_swing | 7 | | 2.8 | | 20 |
| all benches | 369 | | | 4086 | 2846 |

The 350 item names of report.json and the four faults are the same in both runs, and every one of the 362 run folders of the first is in the second, beside the seven of ota_swing, so no item, corner, sample or fault was lost. Of the 1,163 figures in spec/values.csv, the start-up errors move by 0.02 mV or less and the settle times by 0.032 us or less, the OTA's sample figures by 0.04 mV and 0.06 uA or less, and the differential start-up errors stay under 1e-3 mV.

## What changed

| Change | Reason | Figure |
|---|---|---|
| startup judges the last 5 us of a 10 us window after the ramp, where it took 25 us | A filter that is not live 5 us after the ramp fails the error rows, which is stricter than the settle row's 20 us. The latest settle on record is 0.6 us | At tt on the schematic the early case takes 1,981 Newton iterations against 4,211 and the late case 6,689 against 8,573, with cm_error 2.5477 mV and the late settle 0.352 us against 0.347 us |
| startup's step limit is 50 ns, where it was 20 ns | The truncation-error control takes short steps on a ring of the row's size by itself | tests/test_filter_standins.py reads a 100 mV ring at 5 and 15 MHz within 0.4 %, and a ring 1 % under or over the limit falls on its side |
| ota_dc holds the S3 network alone and reads it 3 us in, and ota_swing takes the S1 network's four plateaus for ota_compression at the seven corners | ota_dc runs 97 times, 90 of them mismatch samples that no row of the swing reads | A run of ota_dc takes 2.2 to 2.8 s where the two networks together took 7 to 9 s, with the same figures to five digits at tt, ss_cold and ff_hot and the same least and greatest over the 30 samples at ff |
| The plateaus are 3 us and 1.5 us, where they were 6 us and 3 us, and each deck stops where a reading moved more than 10 uV in the last 0.5 us before it | Every reading moves by 0.2 uV or less there | 1,870 Newton iterations against 2,620 at tt for both networks, every figure the same to five digits at tt, ss_cold and ff sample 7 |
| ota_startup_s1, _s3 and _held judge a 10 us window, and the 100 us ramps take steps of up to 100 ns | As for startup. The latest settle on record is 1.0 us | A 100 mV ring reads within 5 % after both ramps (tests/test_ota_standins.py) |
| The unit tests run on every core, each module on one worker and the modules that run signoff on one worker, started first | Two signoff runs in one project share its build folder | |
| The whole design check runs once, in the unit tests | The lcapy check ran four times, in three unit tests and in make check-design. Its failure cases are now judged on the measured comparisons and on given figures, and S3 on the extracted OTA and bank is a unit test | |
| pip installs without byte-compiling | Byte-compiling took 16 s of the install | |

## Levers not taken

| Lever | Why not |
|---|---|
| A longer step limit in cm_step | Its row allows 1 mV of ripple, too small a ring for the truncation-error control to act on. On the stand-in a 1 mV ring reads 0.96 of itself at 5 MHz with 20 ns steps and 0.46 at 40 MHz with 50 ns steps, where 10 ns steps read 0.91 to 1.00. Forced time points every 10 ns over the window alone took 1,990 iterations against 1,238 |
| ota_dc from an operating point | Seeded at the live state, the operating point needed gmin stepping, and a dc sweep of S1's drive from it took 44,190 iterations against the transient's 2,620 |
| A longer step in ota_dc | With 50 ns steps a reading moved by up to 51 uV in the last 0.5 us of its plateau. Gear's method settles at 100 ns but takes 1,815 iterations, as many as now |
| ngspice's KLU solver | 10 % on the startup bench, since evaluating the devices, not solving the matrix, takes the time of an iteration |
| Fewer dc runs | Every one of the 97 is a row's corner or sample. Of the 5.5 s of a run, 3 to 6 s go into expanding the kit's device subcircuits |

## Forecast for the extracted filter

### Extraction mode

You choose the mode of a cell with `parasitics` in signoff/if_filter.toml. The bank carries 4,699 resistors when extracted with wire resistance, and five banks would put about 23,500 into the filter. S3 with the extracted OTA and the extracted bank in either mode, at ss_low_rc and code 21, compares as follows (s3_check's deck in ngspice, the bank from `signoff extract` with parasitics "rc" and "c").

| Figure | Bank with wire resistance | Bank without | Difference |
|---|---|---|---|
| Pole frequency | 6.17995 MHz | 6.18149 MHz | +0.025 % |
| Q | 1.55184 | 1.55857 | +0.434 % |
| Gain at 4.7 MHz | 1.55443 | 1.55802 | +0.231 % |
| Gain at 13.2 MHz | 0.275819 | 0.276124 | +0.111 % |
| -3 dB frequency | 8.96018 MHz | 8.96941 MHz | +0.103 % |
| ngspice run | 19.8 s | 8.3 s | |

Every figure agrees within 0.5 %, so the section and filter cells are to be extracted without wire resistance, which signoff does for a cell that names no parasitics. The bank's own rows keep "rc". On the whole filter at tt both modes trim to code 10, with f3db 6.6449 MHz without wire resistance and 6.6363 MHz with it.

### Benches with the extracted OTA and bank

The extracted OTA and the extracted bank were put into the filter's netlist in place of the schematic cells, in a scratch copy of the project, and each bench ran on one core at tt (`signoff sim signoff/if_filter.toml BENCH --corner tt --schematic -j 1`).

| Bench | Schematic | Extracted, bank without wire resistance | Ratio | Extracted, bank with wire resistance | Ratio |
|---|---|---|---|---|---|
| ac, one search | 13.4 s | 14.9 s | 1.11 | 70.7 s | 5.3 |
| dc, one run | 5.9 s | 6.2 s | 1.05 | 8.7 s | 1.47 |
| startup, early and late cases | 198.3 s | 157.4 s | 0.79 | 320.2 s | 1.61 |
| cm_step, one corner | 33.1 s | 35.9 s | 1.09 | | |

The startup bench with the extracted OTA takes fewer Newton iterations in its late case, 4,628 against 6,689, at about the same cost an iteration. With wire resistance the matrix grows from 10,711 to 15,731 equations and an iteration costs 2.3 times as much. Over 30 samples at tt, vos read -12.58 to 10.84 mV as mean and 3 sigma with the extracted OTA, against -8.49 to 9.10 mV on the schematic in the same scratch run. This was seen, not traced.

### Forecast

The forecast starts from the run of e4ab7b3 and the ratios above, with the section and filter cells extracted without wire resistance.

| Part | In the run of e4ab7b3 | Once the filter is extracted | Basis |
|---|---|---|---|
| ac, dc, startup and cm_step | 132, 544, 986 and 207 core-s | 147, 571, 779 and 226 core-s, 1,723 against 1,869 | The ratios at tt above |
| lvs and pex of the three sections and the filter | none | about 80 core-s | Magic extracts the bank in 1.2 s, the OTA in 1.5 s and a coupling capacitor in 1.5 s without wire resistance, so about 4 s for S1, 7 s for S2 or S3 and 20 s for the filter, once for lvs and once for pex |
| drc of the filter's layout | none | 1 to 3 min, not measured | The 25 cells of today take 12 s |
| Faults | 152 s | about 220 s | feedback_short extracts S2 and the filter again in its copy for lvs, and mim_halved extracts the filter in its copy before its seven ac runs |
| `.ci/run` in all | 29 min 55 s | about 31 to 33 min | |

The forecast leaves out the wiring between the blocks of the sections and the top cell, which adds capacitors and nodes, so the filter benches will cost somewhat more than the ratios say. With the 15 % that times on this machine move by, `.ci/run` should stay under 40 minutes, inside the hour on 2 cores. If it does not, the next levers are, in order, the extraction mode of any cell that a comparison like the one above allows without wire resistance, and the late case of the startup bench, which takes 77 % of that bench's Newton iterations at tt, most of them around the end of the supply ramp. No row, corner or sample needs to go.
