# gorkey

gorkey is a silicon fingerprint macro on IHP SG13G2 for automotive control units. A vehicle gateway sends it a challenge of 32 cell addresses, and it answers with 16 bits and 16 reliability flags that are set by the threshold mismatch of minimum-size sg13_lv nMOS devices. The macro wakes from power-down, reads one challenge and sleeps again.

The core is a 16 x 16 array of inverting gain stages, each a minimum nMOS (W 0.15 um, L 0.13 um) against a pMOS current-source row load of 20 uA, reached through a column transmission gate. A process regulator drives the common input vin until a six-cell replica's output equals vin, which holds every cell near its trip point. The output of the selected cell, aout, is displaced from the trip point by the cell's own threshold offset times the stage gain. Each pair of addresses gives a bit, the sign of aout(second) - aout(first), from an autozeroed three-stage comparator, and a flag, set when the difference lies inside the 25 or 50 mV margin, from a pair of autozeroed chains offset by plus and minus the margin. The regulator is a folded-cascode amplifier with Miller compensation, whose nMOS input pair keeps more than 0.15 V of Vds above saturation at ss and whose input offset is about 1.5 mV sigma. Every comparator chain ends in a StrongARM latch with a pMOS input pair, which compares stage 3 with a replica of that stage and is fired by strobe when az rises, so no stage output drives a static gate. Stage 1 of every chain, and stages 2 and 3 of the detector chains, autozero through an nMOS T switch whose middle node is parked on a trip-point replica, with a dummy on the gate node, so the held gates neither leak at 125 C nor keep the release step. Stages 2 and 3 of the extractor autozero through plain transmission gates, because the extractor decides a pair within 0.5 us of its second address and its offset stays under 0.2 mV at ff and 125 C (offset bench). The flag is fail-safe: it reads 1 from reset until the first latch, whenever iref is missing, and for every pair in which the two detector chains did not both decide. The extractor and the detector are drawn by klayout.db scripts under layout/. The approach follows the process regulator, bit extractor and detector of "CMOS Unclonable System for Secure Authentication Based on Device Variability" (D. Puntin, S. Stanzione, G. Iannaccone), section II, with current-source loads and a replica held at input equals output.

```
 vdd ─┬─[power: hv pMOS headers, decap, pd buffer, reset synchroniser, isolation]─ vdda, vddd
 pd  ─┤                                                           bit, flag ◄── bitn, flagn
 clk ─┘
 iref ─[margin: gated input mirror, bias lines, rppd ladder]── vmh, vml ────────────┐
 msel ─┘          │ vbn, vbp, vbpd                                                  │
            [regulator: two-stage amp, 6-cell replica]─ vin ─►[array 16 x 16]─ aout ─┬─►[extractor]─ bitn
 a[7:0] ───────────────────────────────────────────────────────┘                    └─►[detector]── flagn
 az ─►[phase: strobe, lat, staggered release]─ az1 az2 az3 msw strobe lat ─► extractor, detector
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

A read runs at 1 MHz, two cycles a pair. az changes on rising clk edges and the address on falling edges, so the first address of a pair is applied 0.5 us after az rises, az falls 1 us after it, the second address follows 0.5 us later, and the pair's bit and flag are latched when az rises again. Inside the macro, az rising fires the comparator latches (strobe), lat clocks the output flops eight kit delay cells later (2.6 to 3.5 ns), and only then does stage 1 close. az falling releases stage 1 at once and stages 2, 3 and the margin switch 20 to 28 ns apart.

## Results

The figures below come from one run of `.ci/run` on a fresh clone at commit b453ddf with an empty HOME (exit 0, SIGNOFF OPEN for gorkey.toml and the extractor, SIGNOFF PASS for the detector), in ngspice with the kit's models. A hand run of `signoff run signoff/gorkey.toml -j 6 --out build/full` before that commit gave the same figures. The extractor and the detector are simulated from their extracted layouts (Magic, capacitance only) and every other block from its schematic, and signoff still marks the rows "met on the schematic". Rows with samples ran 2 mismatch samples, the flag threshold 30, and regulator_offset 8. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function_typical, function (errors) | 0 | 0 in both samples | 0 in both samples | 0 in both samples | read |
| wake (us) | at most 5 | 3.999 | 3.999 | 3.999 | read |
| active_current (uA) | at most 600 | 227.0 to 231.3 | | | read |
| reread_flips (bits) | at most 1 | not run in CI | not run in CI | not run in CI | make reread |
| powerdown_current (uA) | at most 2 | | | 0.384 | pd |
| flag_threshold (%) | at most 25 | 2.0 to 6.5 | 6.9 to 15.5 | 9.9 to 14.7 | threshold |
| loop_phase_margin (deg) | at least 45 | 76.3 | 91.5 | 52.0 | loop |
| loop_gain_margin (dB) | at least 10 | 15.0 | 11.5 | 12.1 | loop |
| regulator_startup (us) | at most 1.5 | 0.75 | 0.97 | 0.74 | startup |
| regulator_headroom (mV, own row) | at least 50 | 312 to 357 | 200 to 249 | 426 to 464 | loop |
| regulator_offset (mV sigma, own row) | at most 3 | 1.43 | 1.47 | | loop |
| aout_settling (mV, own row) | at most 1 | 0.064 to 0.137 | 0.002 to 0.082 | 0.31 to 0.39 | settle |
| extractor_offset (mV, own row) | at most 1 | 0.10 to 0.12 | 0.039 | 0.35 to 0.37 | offset |
| extractor_offset (mV, own row), extractor configuration | at most 1 | no figure, ngspice stops | no figure, ngspice stops | 0.37 | offset |
| detector_margin (mV, own row) | at most 1.5 | 1.30 | 1.16 | 0.79 | detector_margin |
| flag_failsafe (pairs read valid with iref open, own row) | 0 | 0 | 0 | 0 | iref_open |

The row marked extractor configuration comes from an earlier `signoff run signoff/gorkey_extractor.toml` on the same layout, whose offset bench stops with 'timestep too small' at tt and ss where the same bench in gorkey.toml runs to its end. That configuration and `signoff run signoff/gorkey_detector.toml` also found no DRC error and an LVS match for both blocks (extractor 1,726 um2, detector 6,770 um2). The project's own rule check (`make rules`) finds the worst distance to a substrate tie at 3.1 um in the extractor and 9.6 um in the detector, against 20 um (LU.b), and no wide-metal spacing violation.

Each of the two dies reads the same bits at tt, ss and ff (1100000010101011 for sample 1 and 0101001011101100 for sample 2). The read bench also prints, for each read, the smallest static pair difference (61.7 and 7.6 mV at tt, 13.7 and 3.7 mV at ss, 46.5 and 15.9 mV at ff), the worst aout error 0.4 us after an address change against the quasi-static value (0.15 mV at tt, 0.22 and 6.46 mV at ss, 0.56 to 0.64 mV at ff), the largest vin step between the two sampling instants of a pair (4.8 to 5.0 uV at tt, 10 to 17 uV at ss, 0.8 to 1.0 uV at ff) and the largest vdda step (80 to 161 uV at tt, 190 to 307 uV at ss and 24 to 79 uV at ff, against a 30 uV budget). The 6.46 mV at ss is a slow upward step of one pair (read_settling in signoff/pending). It shows up now because the quasi-static run visits the addresses in another order than the read. `make dies` read six more dies at tt once on the schematics of an earlier release (mismatch seed 2, samples 20001 to 20006): every read ran to its end with 0 errors.

A read run, one read of 16 pairs with its quasi-static run of the 32 addresses, took 36 to 38 CPU minutes at tt and ff and 44 to 46 at ss, with 4.4 to 4.5 Newton iterations an accepted point and 26 to 28% of its points rejected, against the 25 minutes of the plan. The whole-circuit transient costs about 40 CPU seconds a simulated microsecond under the workarounds of signoff/pending (trtol=1 and a 5 ns step limit), almost all of it in evaluating the PSP transistors. Enrolment with four re-reads would take about three CPU hours a run, so it is left to `make reread` and reread_flips stays open. The CI run made 149 ngspice runs with 516 CPU minutes in all, against the 200 minutes of the plan, and took 71 minutes on 8 cores, so a 2-core machine would overrun CI's 120 minutes (ci_cpu_budget in signoff/pending).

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
| `make crossings` | the block benches at ss and 125 C, ff at 1.08 V and 125 C, and with the passives swapped against the transistors (results in the guide Corner crossings) |
