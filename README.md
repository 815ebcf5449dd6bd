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

The figures below come from one run of `.ci/run` on a fresh clone at commit 52c16a8 with an empty HOME, in ngspice 45 with the kit's models, unless a paragraph names another run. That run ended in SIGNOFF OPEN for gorkey.toml and in SIGNOFF PASS for gorkey_extractor.toml and gorkey_detector.toml. The run of gorkey.toml misses function, wake and aout_settling at ss, gives no figure for sequencer_held_in_reset at ss, and has no figure for reread_flips; these rows stand in signoff/pending with their reasons. The files changed since are the documents and their plots. In every transistor bench the extractor and the detector are simulated from their extracted layouts (Magic, capacitance only) and every other block from its schematic, and signoff marks such rows "met on the schematic". Rows with samples ran 2 mismatch samples, the flag threshold 30, and regulator_offset 8. The model rows come from the real-number model, and the sequencer and flow rows from logic simulation and the OpenROAD flow.

The mismatch draws of the kit follow the order of the devices in the netlist. The inverter that this release adds to the power block (two MOS devices), ahead of the array and the comparators, therefore gives every bench that holds the power block other dies than earlier runs did: the read's dies at tt now read 0101110001101101 and 0001001100101100, where those of commit 4eb174d read 1100000010101011 and 0101001011101110. On the earlier dies every read ran with 0 errors at tt, ss and ff (CI run of commit 4eb174d). On the new dies the reads at ss flag pairs whose static differences lie far outside the margin, a race that the earlier dies did not show.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function_typical, function (errors) | 0 | 0 in both samples | 5 and 4 (missed) | 0 in both samples | read |
| wake (us) | at most 5 | 4.001 | 6.002 and 10.002 (missed) | 4.001 | read |
| active_current (uA) | at most 600 | 276.3 to 279.8 | | | read |
| reread_flips (bits) | at most 1 | 0 of 16 and 0 of 14 valid bits on the dies of commit 4eb174d, one re-read stopped | not run | not run | make reread-split, outside CI |
| powerdown_current (uA) | at most 2 | | | 0.389 | pd |
| flag_threshold (%) | at most 25 | 0.48 to 3.92 | 6.19 to 11.94 | 8.09 to 11.79 | threshold |
| loop_phase_margin (deg) | at least 45 | 74.1 | 91.8 | 47.1 | loop |
| loop_gain_margin (dB) | at least 10 | 17.3 | 14.6 | 11.4 | loop |
| regulator_startup (us) | at most 1.5 | 0.85 | 1.09 | 0.85 | startup |
| model_agreement (mV rms) | at most 15 | 0.46 to 2.09 | | | model |
| model_hamming (stretch) | 0.45 to 0.55 | 0.500 | | | dies (model) |
| model_flagged (%, stretch) | at most 25 | 7.4 | | | dies (model) |
| sequencer_bench (failures) | 0 | 0 | | | sequencer (Icarus) |
| sequencer_reset (unknown outputs) | 0 | 0 | | | reset (Icarus) |
| flow_setup_slack, flow_hold_slack (ns) | at least 0 | 298.2 and 0.191, at the flow's slow and fast corners | | | flow (OpenROAD) |
| flow_violations | 0 | 0 | | | flow (OpenROAD) |
| regulator_headroom (mV, own row) | at least 50 | 269 to 316 | 163 to 213 | 380 to 420 | loop |
| regulator_offset (mV sigma, own row) | at most 3 | 1.42 | 1.46 | | loop |
| aout_settling (mV, own row) | at most 1 | 0.26 to 0.30 | 0.16 to 5.13 (missed) | 0.04 to 0.42 | settle |
| extractor_offset (mV, own row) | at most 1 | 0.008 to 0.023 | 0.023 | 0.039 to 0.055 | offset |
| detector_margin (mV, own row) | at most 1.5 | 1.33 to 1.37 | 1.24 to 1.28 | 0.66 to 0.80 | detector_margin |
| flag_failsafe (pairs read valid with iref open, own row) | 0 | 0 | 0 | 0 | iref_open |
| margin_50, margin_25 (mV, own rows) | 44 to 56, 22 to 28 | 50.10, 25.05 | 53.35, 26.67 | 46.52, 23.26 | margin |
| reset_release_after, reset_release_before (us, own rows) | 1 to 2 | 1.998, 1.002 | 1.998, 1.002 | 1.998, 1.002 | power |
| header_drop_analog, header_drop_digital (mV, own rows) | at most 15 | 6.9 | 10.6 | 5.8 | power |
| outputs_held_until_reset (own row) | 0 | 0 | 0 | 0 | power |
| sequencer_held_in_reset (outputs, own row) | 0 | 0 | no operating point | 0 | sequencer_reset |

The read bench drives the macro through the sequencer and a gateway by d_cosim, and reads each die once at the corner's own supply and temperature, after a quasi-static run of the 32 addresses held 0.9 us each. All six reads ran to their end. At tt and ff they read with no bit or flag error, with 14 and 13 valid bits at tt and 15 and 14 at ff. At ss they flagged 5 and 4 pairs whose static differences were -117 to -605 mV, every one of them negative, and left 8 and 7 valid bits. A scratch copy of one of these reads shows a race: with stage 3 railed at vddd the detector's pMOS latches resolve on their reference side alone, and valid arrived 0.1 ns after lat had clocked the flag flop (design notes, function in signoff/pending). The bench also prints, for each read, the smallest static pair difference (7.3 and 24.8 mV at tt, 2.7 and 7.6 mV at ss, 6.7 and 8.3 mV at ff), the worst aout error 0.4 us after an address change against the quasi-static value (0.31 and 0.22 mV at tt, 4.42 and 1.59 mV at ss, 0.15 and 0.12 mV at ff), the largest vin step between the two sampling instants of a pair (7.6 to 8.3 uV at tt, 8.9 to 19.7 uV at ss, 4.2 to 5.6 uV at ff) and the largest vdda step (37 to 93 uV at tt, 128 to 211 uV at ss and 15 to 37 uV at ff, against a 30 uV budget, vdda_step in signoff/pending). The active current was 260.8 to 263.4 uA at ss and 304.6 to 307.7 uA at ff.

The model bench took each cell's threshold offset from the draws of the run's own seed and agreed with the transistor read within 2.09 mV rms (sample 1) and 0.46 mV (sample 2), with no bit read otherwise. Over its 20 dies the dies bench gave a mean inter-die Hamming distance of 0.500 (0.391 to 0.625), uniformity 0.504, reliability 0.991 over all bits and 1.000 over valid bits, bit aliasing 0.504 (sigma 0.112), 7.4% of pairs flagged at 25 mV and 12.8% at 50 mV, and 0 flips of its 2,232 enrolled valid bits in the re-reads at the four supply and temperature extremes (model).

The re-read ran once outside CI at tt, as `signoff sim signoff/gorkey.toml read --corner tt --at vdd=1.08,1.32 --at temp=-40,125` on the tree of commit 4eb174d, with that commit's CI reads at tt (1.2 V, 27 C) as the enrolment, and `python3 tools/reread.py` counted the flips. Those are the earlier dies. No enrolled valid bit flipped: 0 of 16 in each of the four re-reads of sample 1, and 0 of 14 in three re-reads of sample 2, 106 re-reads of valid bits in all. The fourth re-read of sample 2, at 1.32 V and -40 C, stopped with 'timestep too small' at 13.019 us, where a release trigger of the phase line snaps (design notes), so that die has no figure there (reread_flips and transient_robustness in signoff/pending). Sample 2 read bit 14 otherwise at 1.08 V and -40 C, a pair that its enrolment flagged. A re-read took 2,312 to 2,781 CPU seconds by its own rusage. ss and ff were not re-read in this release, because each needs ten more reads (an enrolment at 1.2 V and 27 C and four extremes for each sample), about seven CPU hours a corner. `make dies` was not run on this release's read, because the CI runs took the machine's cores; the two CI runs of commits 4eb174d and 52c16a8 read four dies at each corner between them.

The two drawn blocks met their rows on their own configurations in the same CI run: extractor_offset on the extracted extractor at tt, ss and ff, and detector_margin on the extracted detector, each with no DRC error and an LVS match (extractor 2,151 um2, detector 8,551 um2). Without mismatch, the extracted extractor's offset is 0.023, 0.008 and 0.10 mV at tt, ss and ff, and the extracted detector's margin error 1.30, 1.21 and 0.68 mV. In the same run, the project's own rule check (`make rules`) finds the worst distance to a substrate tie at 3.1 um in the extractor and 9.6 um in the detector, against 20 um (LU.b), and no wide-metal spacing violation. `signoff run --release` ended in SIGNOFF PASS on both of these configurations (a clone at commit 52c16a8, run beside its CI run). It was not run on gorkey.toml, because it repeats the whole CI run; what stays open there is the list in signoff/pending, and the release bars allow none of it.

A corner read run took 36 to 46 CPU minutes (CPU monitor), 2,302 to 2,936 CPU seconds by its own rusage, with 675 to 820 accepted points a simulated microsecond over its 67.4 us (quasi-static run and read), 4.13 to 4.37 Newton iterations an accepted point and 25 to 28% of its points rejected. A threshold run took 74 to 103 CPU seconds, 134 CPU minutes for all 90. Both run with trtol at 1 (transient_robustness in signoff/pending). The run of gorkey.toml took 66 minutes on 8 cores and the whole of CI 69 minutes, with 248 ngspice runs and 488 CPU minutes, against the 200 CPU minutes of the plan (ci_cpu_budget in signoff/pending). The CI run of commit 55947c8 gave the same figures for every row of gorkey.toml.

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
