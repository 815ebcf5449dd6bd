gorkey datasheet
================

Function
--------

gorkey is a silicon fingerprint macro on IHP SG13G2. Your vehicle gateway sends it a challenge of 32 cell addresses,
and it answers with 16 bits and 16 reliability flags that are set by the threshold mismatch of minimum-size sg13_lv
nMOS devices in a 16 x 16 array. Each pair of addresses gives one bit, the sign of the static difference between the
second and the first cell's output, and one flag, which is set when that difference lies inside the selected margin
of 25 or 50 mV. The macro wakes from power-down, reads one challenge at 1 MHz and sleeps again. A challenge sequencer
sits between your gateway and the macro. It takes the challenge a pair at a time and drives the macro's read timing,
so your gateway never times az or the addresses itself.

Block diagram
-------------

The sequencer's a[7:0], az and msel are the macro inputs of the same names below it, and its response and flag inputs
are the macro's bit and flag pins. Both run on the macro's clk and are reset by its rstn.

::

                 pair_first, pair_second, pair_valid, margin   ┌───────────┐  a[7:0], az, msel
    gateway ──────────────────────────────────────────────────►│ sequencer │─────────────────────► macro pins
            ◄──────────────────────────────────────────────────│           │◄── clk, rstn, bit, flag
                 pair_taken, pair_strobe, pair_bit, pair_flag  └───────────┘

     vdd ─┬─[power: hv pMOS headers, decap, pd buffer, reset synchroniser, isolation]─ vdda, vddd, rstn
     pd  ─┤                                                           bit, flag ◄── bitn, flagn
     clk ─┘
     iref ─[margin: gated input mirror, bias lines, rppd ladder]── vmh, vml ────────────┐
     msel ─┘          │ vbn, vbp, vbpd                                                  │
                [regulator: two-stage amp, 6-cell replica]─ vin ─►[array 16 x 16]─ aout ─┬─►[extractor]─ bitn
     a[7:0] ───────────────────────────────────────────────────────┘                    └─►[detector]── flagn
     az ─►[phase: strobe, lat, staggered release]─ az1 az2 az3 msw strobe lat ─► extractor, detector

Every cell is a minimum nMOS (W 0.15 um, L 0.13 um) against a 20 uA pMOS current-source row load, reached through a
column transmission gate. The process regulator drives the common input vin until a six-cell replica's output equals
vin, which holds every cell near its trip point, so the selected cell's aout is displaced from the trip point by its
own threshold offset times the stage gain. The extractor is an autozeroed three-stage comparator that decides the
sign of aout(second) - aout(first). The detector holds two such chains, offset by plus and minus the margin from the
ladder taps vmh and vml. Every chain ends in a strobed StrongARM latch.

Pins
----

========== ========= =====================================================================================
Pin        Direction Function
========== ========= =====================================================================================
vdd, vss   supply    1.08 to 1.32 V
pd         input     power-down, active high
clk        input     1 MHz read clock
az         input     autozero phase, high in a pair's first cycle and while the sequencer is in reset
a7..a0     input     cell address, row in a7..a4, column in a3..a0
msel       input     1 selects the 50 mV margin, 0 the 25 mV margin
iref       input     10 uA reference current, sourced into the pin with compliance to vdd
bit, flag  output    latched bit and flag of the previous pair (bit 0 and flag 1 until rstn rises)
rstn       output    sequencer reset, released on the second rising clk edge after pd falls
========== ========= =====================================================================================

You connect az, a7..a0 and msel to the sequencer, never to your gateway, because the sequencer alone keeps the
timing that the comparators need.

Gateway interface
-----------------

The sequencer presents one port to your gateway. You give it both addresses of a pair at once, and it steps the pair
through the macro's read timing and returns one bit and one flag with a strobe. It holds one buffered address and
counts no pairs, so your gateway counts the 16 strobes of a challenge.

=========== ========= ===== ============================================================================
Port        Direction Width Function
=========== ========= ===== ============================================================================
clk         input     1     1 MHz read clock, shared with the macro
rstn        input     1     the macro's rstn, low clears the sequencer at once
pair_first  input     8     first address of the pair, row in bits 7..4, column in bits 3..0
pair_second input     8     second address of the pair
pair_valid  input     1     pair_first and pair_second hold a pair that has not been taken
pair_taken  output    1     high for one cycle after the sequencer has taken the pair
margin      input     1     1 selects the 50 mV margin, 0 the 25 mV margin
pair_strobe output    1     high for one cycle when pair_bit and pair_flag hold a new result
pair_bit    output    1     bit of the last pair
pair_flag   output    1     flag of the last pair, 1 means unreliable
a[7:0]      output    8     to the macro's a7..a0
az          output    1     to the macro's az
msel        output    1     to the macro's msel
response    input     1     the macro's bit pin
flag        input     1     the macro's flag pin
=========== ========= ===== ============================================================================

az changes on rising clk edges. Every other output changes on falling edges, and every input is taken on a falling
edge (rstn is asserted asynchronously).

To load a challenge, you drive pair_first, pair_second and pair_valid from rising edges:

1. Present the first pair while the macro is still in reset, with pair_valid high and margin set for the whole
   challenge.
2. Hold the pair and pair_valid until a rising edge sees pair_taken high. From that edge on you may present the next
   pair, or drop pair_valid.
3. Take pair_bit and pair_flag on the rising edge that sees pair_strobe high. They hold until the next result.
4. After the 16th strobe, raise pd to put the macro back to sleep.

The sequencer takes a pair on a falling edge where pair_valid and az are both high, which happens only between pairs
and while it is idle. The next falling edge on which it looks at pair_valid comes 1.5 us after the rising edge that
sees pair_taken, so a pair is never taken twice, and none is lost. A gateway that presents each pair on the edge that
sees pair_taken runs a pair every 2 us. A late gateway only delays the next pair, and while pair_valid is low az stays
high, which keeps the comparators in autozero. A pair that has been taken always runs to its end.

In reset the sequencer holds az at 1, a at 0 and msel at 1, and pair_taken, pair_strobe and pair_bit at 0 with
pair_flag at 1. A pair that was running when rstn fell returns no result, so you start the challenge again.

Your gateway's outputs must arrive 1 to 200 ns after a rising edge. The macro's bit and flag arrive 2 to 20 ns after a
rising edge and rstn 0.5 to 10 ns after one, and every sequencer output is stable 200 ns before the next rising edge.
These are the budgets that the routed sequencer was timed against.

Read timing
-----------

The diagram shows the wake and the first two pairs, with pd falling just after a rising clk edge, the later of the
two wake cases. Time is in us from the rising edge on which rstn rises, and each character is 0.125 us. A1 and B1 are
the first and second address of pair 1.

::

                           -2      -1      0       1       2       3       4       5
                           |       |       |       |       |       |       |       |
    clk                  __/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾
    pd                   ‾‾\___________________________________________________________
    rstn                 __________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    pair_valid           __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    pair_first, _second  ==========Xpair 1=========Xpair 2=========Xpair 3=============
    pair_taken           ______________________/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾
    a[7:0]               =0====================XA1=====XB1=====XA2=====XB2=====XA3=====
    az                   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\___
    strobe (inside)      __________________________________/\______________/\__________
    lat (inside)         ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\___
    bit, flag            =0, 1=============================Xpair 1=========Xpair 2=====
    pair_bit, _flag      =0, 1=================================Xpair 1=========Xpair 2=
    pair_strobe          ______________________________________/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾

The events of one pair, taken on the falling edge at 0.5 us, are given in the table. For the first pair, time 0 is
the rising edge on which rstn rose, and for every later pair it is the rising edge that ended the previous pair.

========= ======= =====================================================================================
Time (us) Edge    Event
========= ======= =====================================================================================
0.5       falling a takes pair_first, msel takes margin and pair_taken rises
1.0       rising  az falls and the stages are released, and you see pair_taken
1.5       falling a takes the buffered second address and pair_taken falls
2.0       rising  az rises and the macro latches the pair's bit and flag 2.6 to 3.5 ns later
2.5       falling pair_bit and pair_flag take the macro's bit and flag, pair_strobe rises, and the next
                  pair is taken if pair_valid is high
3.0       rising  you take the result
3.5       falling pair_strobe falls
========= ======= =====================================================================================

Inside the macro, az rising fires the comparator latches (strobe), which stay strobed for a few ns until stage 3
closes. lat clocks the output flops eight kit delay cells after az rises (2.6 to 3.5 ns), and only then does stage 1
close. At ss, -40 C and 1.08 V this delay is shorter than the detector's slowest decision path on some dies, so a
pair far outside the margin can read flagged there. This is an open defect of the macro (row function in the
Specification table). az falling releases stage 1 at once, and stages 2 and 3 and the margin switch 20 to 28 ns
apart. The first address is therefore applied 0.5 us before az falls and the second 0.5 us before az rises, and a
changes exactly once while az is low.

The macro releases rstn just after a rising clk edge, 1 to 2 us after pd falls. The first bit is latched 2.0 us after
rstn rises, so it comes 3 to 4 us after pd falls, within the 5 us wake limit. The sequencer bench measures 3.200 us
for pd falling 0.2 us before a rising edge and 3.998 us for pd falling 2 ns after one (logic simulation of the RTL
and the real-number model, signoff sim of the sequencer bench).

Specification
-------------

The table lists every row of the specification and the project's own rows, in the order of the sign-off
configuration, with its limit, the netlist that signoff names, the mismatch samples behind each corner and the range
of the figures per corner, least to greatest. It is generated by doc/plots.py from spec/values.csv of one signoff run,
which its first line names, and you regenerate it together with the curves with
``make datasheet RUN=build/signoff/gorkey`` after ``signoff run signoff/gorkey.toml``. The copy in this guide was made
by that target from the CI run of commit 52c16a8 (a fresh clone, ngspice 45 with the kit's models), and the Results
section of the gorkey README gives the same run's figures with the read's own printouts. That run misses function,
wake and aout_settling at ss and has no figure for sequencer_held_in_reset at ss, on mismatch draws that differ from
earlier runs because the power block gained two devices; signoff/pending of the gorkey sources gives each reason.

.. include:: corner_table.rst

The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C, worst-case passives) and ff (1.32 V, 125 C, best-case
passives). The source of each row is as follows:

- The whole-circuit rows (function_typical, function, wake, active_current, powerdown_current) and the block rows
  (flag_threshold, loop_phase_margin, loop_gain_margin, regulator_startup) come from transistor benches in ngspice
  with the kit's models, as do the own rows aout_settling, extractor_offset, detector_margin, flag_failsafe,
  regulator_headroom, regulator_offset, margin_50, margin_25, reset_release_after, reset_release_before,
  header_drop_analog, header_drop_digital and outputs_held_until_reset. In every transistor bench the extractor and
  the detector are simulated from their extracted layouts (Magic, capacitance only) and every other block from its
  schematic. signoff writes schematic in the Netlist column for such a mix, and its rows read "met on the
  schematic".
- reread_flips is the re-read of the transistor circuit at the supply and temperature extremes. A read costs 36 to 46
  CPU minutes, so the re-read runs outside CI (``make reread-split``) and has no figure in a CI run. The README gives
  the figures of its one run at tt.
- model_agreement compares the real-number model with the transistors at tt. model_hamming and model_flagged come
  from the model alone, over 20 model dies.
- sequencer_bench and sequencer_reset are logic simulations in Icarus, of the RTL with the model and of the RTL
  alone. flow_setup_slack, flow_hold_slack and flow_violations come from the OpenROAD flow of the routed sequencer,
  timed at its own slow and fast Liberty corners. signoff writes configured in the Netlist column for these benches,
  because they build their own netlists.
- sequencer_held_in_reset simulates the synthesized sequencer as kit cells with the always-on reset synchroniser in
  ngspice.

Power
-----

The macro draws its supply current from vdd and its reference from iref. In the CI run of commit 52c16a8, the
average supply current during a read at 1.2 V and 27 C was 276.3 to 279.8 uA over the two mismatch samples at tt
(row active_current, limit 600 uA), and the supply and reference current in power-down was 0.389 uA at ff, 1.32 V and
125 C (row powerdown_current, limit 2 uA). Both come from the read and power-down transistor benches, with the
extractor and the detector from their extracted layouts and every other block from its schematic. The table above
gives the figures of the run it was made from.

Area
----

Only the comparators are drawn so far. `make layout` draws them with the klayout.db scripts under layout/, and the
figures below are their drawn boundaries.

=========== ==================== ==========
Block       Width x height (um)  Area (um2)
=========== ==================== ==========
extractor   68.51 x 31.39        2,151
detector    148.15 x 57.72       8,551
=========== ==================== ==========

The power, margin, regulator, array and phase blocks are not drawn, so the macro's area is not given. The OpenROAD
flow routes the sequencer but does not report its area, so that is not given either.

What the flag protects against
------------------------------

The flag marks every pair whose static difference lies inside the selected margin. Such a pair may read either way
when it is read again, so your enrolment can drop it and keep only the pairs whose flag reads 0. The flag is
fail-safe. It reads 1 from reset until the first pair is latched, whenever iref is missing (a bias sense clears the
flag flop), and for every pair in which the two detector chains did not both decide. A flag of 0 therefore needs a
biased detector and a decision of both chains.

The flag does not protect against the following:

- drift from ageing that moves a pair's difference by more than the margin after enrolment
- a gateway that ignores the flag and enrols or compares flagged pairs
- a supply or temperature outside 1.08 to 1.32 V and -40 to 125 C
- physical attacks such as probing or fault injection, which the macro does not detect
- a difference that crosses zero between enrolment and the re-read by more than the margin, which reads as a valid
  bit of the opposite sign

The flag's threshold is not trimmed. Row flag_threshold bounds its error against the margin at 25%, and rows
margin_50 and margin_25 bound the ladder's tap difference.

Curves
------

The curves are small PNGs drawn by doc/plots.py. ``make datasheet RUN=DIR`` draws them all into doc/ from one signoff
output folder and prints a caption for each that names its input file. The curves below were drawn from the CI run of
commit 52c16a8.

.. figure:: aout.png

   Static aout of the 256 cells of one model die (die 1 of the dies bench at tt), against the address and as the
   16 x 16 map.

.. figure:: flag_threshold.png

   Worst flag threshold error of either margin over the corners and mismatch samples of row flag_threshold
   (threshold bench, extracted extractor and detector, every other block from its schematic).

.. figure:: wake.png

   Wake from power-down in the read of mismatch sample 1 at tt: rstn, vin, vdda, bit and flag until the first pair
   is latched (read bench, extracted extractor and detector, every other block from its schematic).

.. figure:: startup.png

   Regulator start-up at tt: vin, vdda and vddd after pd falls at 1 us (startup bench, extracted extractor and
   detector, every other block from its schematic).

.. figure:: loop.png

   Regulator loop gain and phase at tt, without mismatch (loop bench, margin, regulator and array from their
   schematics).

.. figure:: uniqueness.png

   Fractional Hamming distance between the enrolments of every pair of the 20 model dies, 128-bit responses
   (model).

.. figure:: extractor_layout.png

   Layout of the extractor, drawn by `make layout` and pictured by `make pictures`.

.. figure:: detector_layout.png

   Layout of the detector, drawn by `make layout` and pictured by `make pictures`.
