# gorkey

gorkey is a silicon fingerprint macro on IHP SG13G2 for automotive control units. A vehicle gateway sends it a challenge of 32 cell addresses, and it answers with 16 bits and 16 reliability flags that are set by the threshold mismatch of minimum-size sg13_lv nMOS devices. The macro wakes from power-down, reads one challenge and sleeps again.

The core is a 16 x 16 array of inverting gain stages, each a minimum nMOS (W 0.15 um, L 0.13 um) against a pMOS current-source row load, reached through a column transmission gate. A process regulator drives the common input vin until a six-cell replica's output equals vin, which holds every cell near its trip point. The output of the selected cell, aout, is displaced from the trip point by the cell's own threshold offset times the stage gain. Each pair of addresses gives a bit, the sign of aout(second) - aout(first), from an autozeroed three-stage comparator, and a flag, set when the difference lies inside the 25 or 50 mV margin, from a pair of autozeroed chains offset by plus and minus the margin. The regulator is a folded-cascode amplifier with Miller compensation, whose nMOS input pair keeps more than 0.2 V of Vds above saturation at ss and whose input offset is about 1.5 mV sigma. Each comparator stage autozeroes through an nMOS T switch whose middle node is parked on a trip-point replica, with a dummy on the gate node, so the held gates neither leak at 125 C nor keep the release step. The flag is fail-safe: it reads 1 from reset until the first latch, whenever iref is missing, and for every pair in which the two detector chains did not both decide. The extractor and the detector are drawn by klayout.db scripts under layout/. The approach follows the process regulator, bit extractor and detector of "CMOS Unclonable System for Secure Authentication Based on Device Variability" (D. Puntin, S. Stanzione, G. Iannaccone), section II, with current-source loads and a replica held at input equals output.

```
 vdd ─┬─[power: hv pMOS headers, decap, pd buffer, reset synchroniser, isolation]─ vdda, vddd
 pd  ─┤                                                           bit, flag ◄── bitn, flagn
 clk ─┘
 iref ─[margin: gated input mirror, bias lines, rppd ladder]── vmh, vml ────────────┐
 msel ─┘          │ vbn, vbp, vbpd                                                  │
            [regulator: two-stage amp, 6-cell replica]─ vin ─►[array 16 x 16]─ aout ─┬─►[extractor]─ bitn
 a[7:0] ───────────────────────────────────────────────────────┘                    └─►[detector]── flagn
 az ─►[phase: stagger, latch strobe]─ az1 az2 az3 msw lat ─► extractor, detector
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | input | power-down, active high |
| clk | input | 1 MHz read clock |
| az | input | autozero phase, high in a pair's first cycle and while the sequencer is in reset |
| a7..a0 | input | cell address, row in a7..a4, column in a3..a0 |
| msel | input | 1 selects the 50 mV margin, 0 the 25 mV margin |
| iref | input | 10 uA reference current, sourced into the pin with compliance to vdd |
| bit, flag | output | latched bit and flag of the previous pair (bit 0 and flag 1 in power-down) |
| rstn | output | sequencer reset, released on the second rising clk edge after pd falls |

A read runs at 1 MHz, two cycles a pair. az changes on rising clk edges and the address on falling edges, so the first address of a pair is applied 0.5 us after az rises, az falls 1 us after it, the second address follows 0.5 us later, and the pair's bit and flag are latched when az rises again.

## Results

The figures below come from one run of `.ci/run` on a fresh clone of this design at commit 6726f87 (the CI run of this release), from schematic simulations in ngspice with the kit's models, except where the table says extracted layout. Rows with samples ran 2 mismatch samples, the flag threshold 30, and regulator_offset 8. That run ended in SIGNOFF FAIL only because four missed rows (function, wake, flag_threshold, flag_failsafe) were not yet in signoff/pending. The circuits have not changed since, but the comparator layouts were redrawn and the threshold bench now uses larger excursions, so the tt and ff flag thresholds below still come from the earlier bench, and .ci/run has not been run again. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function_typical, function (errors) | 0 | 0 in both samples | no figure, the read runs over its 45 minutes | 0 in both samples | read |
| wake (us) | at most 5 | 3.999 | no figure | 3.999 | read |
| active_current (uA) | at most 600 | 226.9 to 230.2 | | | read |
| reread_flips (bits) | at most 1 | not run in CI | not run in CI | not run in CI | make reread |
| powerdown_current (uA) | at most 2 | | | 0.384 | pd |
| flag_threshold (%) | at most 25 | 0.5 to 5.3 | 4.6 to 10.2 in 28 samples, 2 give no value (larger excursions) | 8.8 to 12.7 | threshold |
| loop_phase_margin (deg) | at least 45 | 76.3 | 91.5 | 52.0 | loop |
| loop_gain_margin (dB) | at least 10 | 15.0 | 11.5 | 12.1 | loop |
| regulator_startup (us) | at most 1.5 | 0.75 | 0.97 | 0.74 | startup |
| regulator_headroom (mV, own row) | at least 50 | 312 to 357 | 200 to 249 | 426 to 464 | loop |
| regulator_offset (mV sigma, own row) | at most 3 | 1.43 | 1.47 | | loop |
| aout_settling (mV, own row) | at most 1 | 0.25 to 0.29 | 0.001 to 0.002 | 0.31 to 0.50 | settle |
| extractor_offset (mV, own row), schematic | at most 1 | 0.055 | 0.008 | 0.23 to 0.24 | offset |
| extractor_offset (mV, own row), extracted layout | at most 1 | no figure, ngspice stops | no figure, ngspice stops | 0.37 | offset |
| detector_margin (mV, own row), schematic | at most 1.5 | 0.61 | 0.63 | 0.93 | detector_margin |
| detector_margin (mV, own row), extracted layout | at most 1.5 | 1.30 | 1.17 | 0.79 | detector_margin |
| flag_failsafe (pairs read valid with iref open, own row) | 0 | 0 | 0 | no figure, ngspice stops | iref_open |

The extracted-layout rows and the ss flag threshold come from later hand runs on the redrawn layouts and the threshold bench with larger excursions (`signoff run signoff/gorkey_detector.toml`, `signoff run signoff/gorkey_extractor.toml` and `signoff sim signoff/gorkey.toml threshold --corner ss`), not from the CI run named above. The extracted runs also found no DRC error and an LVS match for both blocks (extractor 1,726 um2, detector 6,770 um2). The project's own rule check (`make rules`) finds the worst distance to a substrate tie at 3.1 um in the extractor and 9.6 um in the detector, against 20 um (LU.b), and no wide-metal spacing violation. The read, threshold and settle benches still simulate the comparators' schematics.

`make dies` read six more dies at tt once (mismatch seed 2, samples 20001 to 20006, schematic): every read ran to its end with 0 errors, 11 to 15 valid bits and smallest pair differences of 3.4 to 40.3 mV. Each of CI's two dies reads the same bits at tt and ff (1100000010101011 for sample 1 and 0101001011101100 for sample 2). The read bench also prints, for each read, the smallest static pair difference (61.7 and 7.6 mV at tt, 46.5 and 15.9 mV at ff), the worst aout error 0.4 us after an address change (0.15 mV at tt, 0.58 to 0.65 mV at ff), the largest vin step between the two sampling instants of a pair (4.8 to 5.1 uV at tt, 0.7 to 0.8 uV at ff) and the largest vdda step (80 to 161 uV at tt and 24 to 79 uV at ff, against a 30 uV budget).

A read run, one read of 16 pairs with its quasi-static run of the 32 addresses, took 37 to 39 CPU minutes at tt and ff with 4.4 Newton iterations an accepted point and 26% of its points rejected, against the 25 minutes of the plan, and did not finish in 45 minutes at ss. The whole-circuit transient costs about 40 CPU seconds a simulated microsecond, over the quasi-static and read transients together, under the workarounds of signoff/pending (trtol=1 and a 5 ns step limit), almost all of it in evaluating the PSP transistors. Enrolment with four re-reads would take about three CPU hours a run, so it is left to `make reread` and reread_flips stays open.

The CI run of this release made 149 ngspice runs for gorkey.toml with 495 CPU minutes in all, against the 200 minutes of the plan. Its longest runs were the ss reads, stopped at their 45-minute limit after 43 CPU minutes, and the 90 threshold runs took about 2 CPU minutes each at ss and ff. It took 67 minutes on 8 cores, and the two drawn blocks add about 8 minutes, so on a 2-core machine CI would overrun its 120 minutes. This is listed in signoff/pending (ci_cpu_budget).

## Tools

The project needs `signoff`, the sign-off command of this workplace, together with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with the `klayout` module (the layout scripts and the rule check). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

## Use

Read the default dies (mismatch samples 1 and 2) at typical and print their 16 bits and flags:

```
make read
```

Run the tests, the same command that CI runs:

```
make test
```

`make test` checks that the generated read benches are current, runs the tests of the measurement and layout code (pytest), draws the extractor and detector layouts and measures LU.b and the wide-metal spacings on them (`make rules`), and then runs `signoff run` on every configuration in signoff/. CI then prints signoff/pending, the CPU time of every ngspice run and, for the decks that end with `rusage all`, the Newton iterations an accepted point and the rejected share (tools/run_cost.py).

`make layout` writes the GDS of both drawn blocks under build/layout, and `make pictures` redraws doc/extractor_layout.png and doc/detector_layout.png from it. GDS is never committed.

These targets take hours of CPU and are not part of CI:

| Target | What it runs |
|---|---|
| `make reread` | enrolment at 1.2 V and 27 C with four re-reads at the supply and temperature extremes, at tt, ss and ff |
| `make dies` | the read on six more dies at tt |
| `make resolution` | each die's closest pair above 2 mV |
