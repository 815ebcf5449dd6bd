# gorkey

gorkey is a silicon fingerprint macro on IHP SG13G2 for automotive control units. A vehicle gateway sends it a challenge of 32 cell addresses, and it answers with 16 bits and 16 reliability flags that are set by the threshold mismatch of minimum-size sg13_lv nMOS devices. The macro wakes from power-down, reads one challenge and sleeps again.

The core is a 16 x 16 array of inverting gain stages, each a minimum nMOS (W 0.15 um, L 0.13 um) against a pMOS current-source row load, reached through a column transmission gate. A process regulator drives the common input vin until a six-cell replica's output equals vin, which holds every cell near its trip point. The output of the selected cell, aout, is displaced from the trip point by the cell's own threshold offset times the stage gain. Each pair of addresses gives a bit, the sign of aout(second) - aout(first), from an autozeroed three-stage comparator, and a flag, set when the difference lies inside the 25 or 50 mV margin, from a pair of autozeroed chains offset by plus and minus the margin. The approach follows the process regulator, bit extractor and detector of "CMOS Unclonable System for Secure Authentication Based on Device Variability" (D. Puntin, S. Stanzione, G. Iannaccone), section II, with current-source loads and a replica held at input equals output.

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

All figures below come from schematic simulations in ngspice with the kit's models, with two mismatch samples where the row has samples and 30 for the flag threshold. They were made by one run of `.ci/run` (`signoff run signoff/gorkey.toml`) on a fresh clone of this design, which ended in SIGNOFF OPEN. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function_typical, function (errors) | 0 | 0 in both samples | no figure, ngspice stops | 0 in both samples | read |
| wake (us) | at most 5 | 3.998 to 3.999 | no figure | 3.998 | read |
| active_current (uA) | at most 600 | 209.9 to 213.9 | | | read |
| reread_flips (bits) | at most 1 | not run in CI | not run in CI | not run in CI | make reread |
| powerdown_current (uA) | at most 2 | | | 0.384 | pd |
| flag_threshold (%) | at most 25 | 2.3 to 7.7 | 3.8 to 13.9 in 29 samples, sample 5 stops in ngspice | 9.4 to 20.0 | threshold |
| loop_phase_margin (deg) | at least 45 | 85.4 | 87.3 | 78.9 | loop |
| loop_gain_margin (dB) | at least 10 | 27.7 | 24.4 | 23.9 | loop |
| regulator_startup (us) | at most 1.5 | 0.18 | 0.56 | 0.25 | startup |
| aout_settling (mV, own row) | at most 1 | | 0.0041 to 0.0063 | | settle |

The read bench also prints, for each read, the smallest static pair difference (13.5 to 19.5 mV at tt, 4.3 to 14.4 mV at ff), the worst aout error 0.4 us after an address change (0.11 to 0.32 mV at tt, 0.48 to 0.96 mV at ff), the largest vin step between the two sampling instants of a pair (about 5 uV at tt) and the largest vdda step (62 to 138 uV at tt, against a 30 uV budget).

A typical read run, one read of 16 pairs with its quasi-static run of the 32 addresses, took 30.7 CPU minutes (the longest run of the CI run above), against the 20 minutes of the plan. That CI run made 106 ngspice runs with 222 CPU minutes in all, and took 31 minutes on 8 cores. The whole-circuit transient costs 20 to 30 CPU seconds a simulated microsecond, almost all of it in evaluating the 1,500 PSP transistors. Enrolment with four re-reads would take over 1.5 CPU hours a run, so it is left to `make reread` and reread_flips stays open. CI prints the CPU time of every ngspice run, the longest and the total.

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
