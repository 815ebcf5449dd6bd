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
| bit, flag | output | latched bit and flag of the previous pair (bit 0 and flag 1 until rstn rises) |
| rstn | output | sequencer reset, released on the second rising clk edge after pd falls |

A read runs at 1 MHz, two cycles a pair. az changes on rising clk edges and the address on falling edges, so the first address of a pair is applied 0.5 us after az rises, az falls 1 us after it, the second address follows 0.5 us later, and the pair's bit and flag are latched when az rises again. Inside the macro, az rising fires the comparator latches (strobe), lat clocks the output flops eight kit delay cells later (2.6 to 3.5 ns), and only then does stage 1 close. az falling releases stage 1 at once and stages 2, 3 and the margin switch 20 to 28 ns apart.

A synthesizable challenge sequencer (rtl/gorkey_sequencer.sv) sits between your gateway and the macro. It takes the challenge a pair at a time, drives a[7:0], az and msel with the read timing above, holds az high in reset so that the first pair needs no az edge, and returns each pair's bit and flag with a strobe. The read bench drives the macro through it by d_cosim, and flow/run.sh takes it through the kit's OpenROAD flow. Its ports and the way your gateway loads a challenge are given in the gorkey datasheet, section Gateway interface.

A real-number SystemVerilog model of the macro (model/, one module a block) reads like its equations. Each cell's output is the cell path's transfer curve at that cell's own threshold offset, vin is the point where the replica's mean output equals it, and each comparator decides on the held difference plus its autozero residue. The model bench (benches/model_bench.py) takes these parameters from the transistor netlists of the run's own seed, and model/hamming.py gives the Hamming-distance statistics of the responses that the dies bench writes.

## Results

The figures below come from one run of `.ci/run` on a fresh clone at commit 57cf178 with an empty HOME, in ngspice 45 with the kit's models. That run ended in SIGNOFF FAIL for gorkey.toml, because the two missed ff rows below were not yet in signoff/pending, and the files changed since are signoff/pending and the documents. The extractor and the detector are simulated from their extracted layouts (Magic, capacitance only) and every other block from its schematic, and signoff still marks the rows "met on the schematic". Rows with samples ran 2 mismatch samples, the flag threshold 30, and regulator_offset 8. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function_typical, function (errors) | 0 | 0 in both samples | 0 in both samples | 0 in sample 2, no figure in sample 1 (ngspice stops at 35.01 us) | read |
| wake (us) | at most 5 | 4.001 | 4.002 | 4.001 in sample 2, no figure in sample 1 | read |
| active_current (uA) | at most 600 | 274.2 to 279.3 | | | read |
| reread_flips (bits) | at most 1 | not run | not run | not run | make reread |
| powerdown_current (uA) | at most 2 | | | 0.384 | pd |
| flag_threshold (%) | at most 25 | 0.70 to 4.96 | 6.66 to 12.72 | 8.04 to 11.57 | threshold |
| loop_phase_margin (deg) | at least 45 | 74.1 | 91.8 | 47.1 | loop |
| loop_gain_margin (dB) | at least 10 | 17.3 | 14.6 | 11.4 | loop |
| regulator_startup (us) | at most 1.5 | 0.85 | 1.09 | 0.85 | startup |
| regulator_headroom (mV, own row) | at least 50 | 269 to 316 | 163 to 213 | 380 to 420 | loop |
| regulator_offset (mV sigma, own row) | at most 3 | 1.42 | 1.46 | | loop |
| aout_settling (mV, own row) | at most 1 | 0.007 to 0.26 | 0.002 to 0.87 | 0.015 to 0.27 | settle |
| extractor_offset (mV, own row) | at most 1 | 0.039 | 0.008 to 0.023 | 0.12 to 0.13 | offset |
| detector_margin (mV, own row) | at most 1.5 | 1.32 | 1.22 to 1.32 | 0.53 to 0.65 | detector_margin |
| flag_failsafe (pairs read valid with iref open, own row) | 0 | 0 | 0 | 0 | iref_open |
| margin_50, margin_25 (mV, own rows) | 44 to 56, 22 to 28 | 50.10, 25.05 | 53.35, 26.67 | 46.52, 23.26 | margin |
| reset_release_after, reset_release_before (us, own rows) | 1 to 2 | 1.998, 1.002 | 1.998, 1.002 | 1.998, 1.002 | power |
| header_drop_analog, header_drop_digital (mV, own rows) | at most 15 | 6.9 | 10.6 | 5.8 | power |

The read bench reads each die once at the corner's own supply and temperature, with its quasi-static run of the 32 addresses held 0.9 us each. Five of the six reads ran to their end with no bit or flag error. The ff read of sample 1 stopped with 'timestep too small' at 35.01 us, 13 ns after the last pair's release, where a Schmitt trigger of the phase line snaps, so function and wake have no figure there (signoff/pending). The dies read 1100000010101011 (sample 1, tt and ss) and 0101001011101110 (sample 2, tt and ss), and 0101001011101100 at ff. The bench also prints, for each read, the smallest static pair difference (59.0 and 12.7 mV at tt, 15.3 and 4.1 mV at ss, 4.0 mV at ff), the worst aout error 0.4 us after an address change against the quasi-static value (0.26 and 0.27 mV at tt, 0.17 and 1.19 mV at ss, 0.41 mV at ff), the largest vin step between the two sampling instants of a pair (7.6 to 8.2 uV at tt, 17.7 to 27.5 uV at ss, 6.2 uV at ff) and the largest vdda step (94 to 172 uV at tt, 236 to 349 uV at ss and 32 uV at ff, against a 30 uV budget, vdda_step in signoff/pending). The re-read (enrolment at 1.2 V and 27 C and four re-reads at the supply and temperature extremes) is benches/reread.sp, run by `make reread` on the extracted comparators. It has not been run on these circuits, so reread_flips has no figure. `make dies` read six more dies at tt once on commit 2e94da9, with the extracted comparators (mismatch seed 2, samples 20001 to 20006): every read ran to its end with 0 errors, 10 to 16 valid bits, smallest pair differences of 3.5 to 62.2 mV and a wake of 3.998 to 4.001 us.

The two drawn blocks were checked by `signoff run` on their own configurations in the same clone after that run, because `make test` stops at the first configuration that fails. The extractor's configuration met extractor_offset on its extracted layout at tt, ss and ff, and the detector's met detector_margin, each with no DRC error and an LVS match (extractor 2,151 um2, detector 8,551 um2). Both ended in SIGNOFF PASS. Without mismatch, the extracted extractor's offset is 0.023, 0.008 and 0.10 mV at tt, ss and ff, and the extracted detector's margin error 1.30, 1.21 and 0.68 mV. The project's own rule check (`make rules`) finds the worst distance to a substrate tie at 3.1 um in the extractor and 9.6 um in the detector, against 20 um (LU.b), and no wide-metal spacing violation.

A corner read run took 24 to 32 CPU minutes (CPU monitor), 28 to 37 minutes by its own rusage for the runs that finished, with 4.2 to 4.4 Newton iterations an accepted point and 23 to 26% of its points rejected. A threshold run took 41 to 100 CPU seconds, 136 CPU minutes for all 90. Both still run with trtol=1 (transient_robustness in signoff/pending), because without it the release triggers of the phase line stop the threshold bench at ss in 4 of 6 samples. The run of gorkey.toml made 166 ngspice runs with 465 CPU minutes and took 59 minutes on 8 cores, against the 200 CPU minutes of the plan (ci_cpu_budget in signoff/pending).

## Tools

The project needs `signoff`, the sign-off command of this workplace, together with ngspice 45 and its vlnggen script, the IHP SG13G2 kit under `$PDK_ROOT`, Verilator and g++ (the read bench's gateway, built for ngspice's d_cosim), Icarus Verilog (the model and the sequencer benches), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's flow), and Python 3 with the `klayout` module, pytest and matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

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

The gorkey datasheet under doc/ is the guide for integrating the macro, and `make datasheet RUN=build/signoff/gorkey` redraws its specification table and curves from the folder of a signoff run.

These targets take hours of CPU and are not part of CI:

| Target | What it runs |
|---|---|
| `make reread` | enrolment at 1.2 V and 27 C with four re-reads at the supply and temperature extremes, at tt, ss and ff |
| `make reread-split` | the same reads as separate runs side by side (REREAD_CORNERS=tt for one corner), then the flips of enrolled valid bits from tools/reread.py |
| `make dies` | the read on six more dies at tt |
| `make resolution` | each die's closest pair above 2 mV |
| `make crossings` | the block benches at ss and 125 C, ff at 1.08 V and 125 C, and with the passives swapped against the transistors (results in the guide Corner crossings) |
