Design notes
============

Each note records a design failure met while building gorkey: what failed, its cause and its fix. Every figure in these
notes comes from a schematic simulation at the named corner, run by hand while the block was debugged (block benches
through signoff sim, or scratch decks of one cell path or one read). They are not the CI run's figures, which are in
README.md, and a scratch deck is not committed unless it is named.

Margin generator
----------------

Reference current in power-down
   With pd high the iref pin drew 11 nA at tt. The mirror gates sat on the floating pin at vdd while their channels were
   held at 0 V, so gate tunnelling leaked. Switches are now on both the drain and the source side of every mirror
   device, so each channel floats up with its gate.

Reference switch leakage at ff
   The iref pin then drew 218 nA at ff, 125 C, through subthreshold leakage of the thin-oxide source switch. The
   switches are now sg13_hv_nmos at L 0.45 um, which leak 0.24 nA.

Mirror accuracy at ss
   The vbp unit current was 12% low at ss once the mirror devices were 2u/16u. The hv drain switches ran below
   threshold and acted as cascodes that starved the mirror's Vds. The reference diode now has an identical hv cascode
   with its gate on iref, so every leg has the same Vds, and the unit current is within 2.6% at every corner.

Margin spread over corners
   The margin error grew from 3% to 8% once the mirrors were accurate, because the old mirror error had been partly
   cancelling the rppd corners. The ladder was centred (l 18.7 um) and its units widened (w 2 um). About 7% remains
   from the rppd sheet resistance at a fixed iref.

Margin mismatch
   The margin had a 2% sigma from 2u/4u nMOS units in weak inversion and a single vbp diode. The units are now 2u/16u
   with two vbp diode units, for a 1% sigma.

Mirror length outside the model range
   The 2u/16u mirror units were longer than the 10 um that the kit's MOS model covers. Each unit is now two 2u/8u
   devices in series, with the same gate area. The unit currents and the margin move by under 0.2% at tt, ss and ff,
   the margin spread is 1.2% sigma over 10 mismatch samples, and the reference pin draws 2.6 nA in power-down at ff
   (2.5 nA before).


Process regulator
-----------------

Crossover against the replica pole
   A plain Miller amplifier could not put crossover below the replica pole, because the replica gain of about 16
   multiplies the loop gain. The input pair would have needed about 76 pF of Miller capacitance. The pair now has
   split tails joined by a 200 kohm rppd, which cuts its gm tenfold without headroom cost, and Cc is 2 pF with a
   6 kohm nulling resistor. Crossover is near 10 MHz and the slew rate about 1 V/us.

False plateau in the loop gain
   The loop gain showed a flat -14 dB above 100 MHz. Voltage injection alone is wrong where the impedances on both
   sides of the break are comparable. The loop bench now adds a current-injection run and solves both.

Gain margin on the wrong side of crossover
   The gain-margin search picked a point below crossover, because comparing the complex frequency vector gave an empty
   mask. The search now compares real(frequency).

Input pair headroom at ss
   At ss, -40 C and 1.08 V the nMOS input pair had 66 to 80 mV of Vds, 36 mV short of its saturation voltage, because
   its drain sat one pMOS mirror Vgs below vdda while vin was near 0.81 V. Over 8 mismatch samples it lay 9 to 81 mV
   short. A pMOS pair was no cure, since vin plus a pMOS Vgs exceeds 1.08 V at that corner. The pair now folds into pMOS
   current sources held 0.35 V below vdda by a cascode bias branch, with an nMOS mirror under pMOS cascodes. Its Vds is
   237 mV above its saturation voltage at ss (200 mV at worst over 8 mismatch samples) and 169 mV at ss
   and 125 C (loop bench).

Offset from the degenerated pair
   The 200 kohm rppd between the split tails gave the pair a gm near 9 uS, so every nA of tail or mirror mismatch became
   about 0.1 mV of input offset. The loop bench over 8 mismatch samples gave 22 mV sigma at tt and 32 mV at ss. The
   degeneration is gone, the pair has one tail, and every device whose mismatch reaches the input is large (pair 4u/8u,
   folding sources 16u/4u, mirror 4u/8u). The hand estimate from the kit's mismatch coefficients is 1.6 mV sigma, and
   the same 8 samples give 1.4 mV at tt and 1.5 mV at ss. vin then lies within 0.15 mV sigma of the replica's own trip
   point.

Miller zero without degeneration
   Without degeneration the pair gm is 20 to 31 uS, and the replica gain multiplies it by about 10, which is as large
   as the driver gm. The right-half-plane zero of the Miller capacitor fell below crossover, and with a 5 kohm nulling
   resistor the gain margin at ff was below 0 dB. A wider driver raised its gm but set x below the mirror diode and gave
   6 to 18 mV of systematic offset at ff. The driver now has the mirror's current density (8u/2u at 20 uA), the nulling
   resistor is 7.2 kohm, above 1/gm of the driver at every corner, and Cc is 8.4 pF.

Start-up slew
   With the tail halved to 2.5 uA and Cc at 7.4 pF, vin slewed at 0.3 V/us once the driver turned on, and settled
   1.8 us after pd fell at ss. The tail is one vbn unit again (5 uA), which gives about 0.6 V/us, and start-up takes
   0.74 to 0.97 us at tt, ss and ff.

Cascode bias sink at ss
   With 0.3 V across the folding sources, the sources had only 45 mV of Vds above saturation at ff, 1.08 V and 125 C,
   and a larger drop left the stacked bias sink without Vds at ss. The bias branch now runs 5 uA through one vbn unit,
   70 kohm and a 16u/1u diode, and the cascodes are 8u/1u. The sources keep 96 mV at that crossing and the sink 18 mV at
   ss.


Comparators and phase block
---------------------------

Inverted phases
   Every phase came out inverted, because a node named as the delayed complement was the true delayed copy. One
   inverter was removed.

Detector offset from the shared bias line
   The 25 mV thresholds read about 30 mV. Kicks through the load gate-drain capacitance of saturating stages moved the
   shared vbpd line by 3 to 5 mV just as the next autozero stored its reference. Each comparator block now decouples
   vbp to vddd locally with cap_cmim (1 pF in the extractor, 2 pF in the detector), which cuts the offset to about
   1 mV.

Threshold bench trip point
   A self-biased replica used as the trip reference of the threshold bench sat about 300 mV away from the driven cell
   under mismatch, and the search diverged. The bench now bisects on the driven cell itself with 12 operating points.

Missed threshold crossings
   aout lags the driving gate by 60 to 100 ns and rises more slowly than it falls at ss, so the threshold ramp missed
   crossings. The bench uses larger excursions, a hold before the ramp and an earlier second address.

Threshold excursions at ss
   With excursions of 50 and 80 mV at aout for a nominal cell gain of 9, eight ss dies missed a crossing, and one
   die's bench servo ended 70 mV from its trip point. At ss the cell path gains only 2.5 to 5 where the trip point
   sits between 0.73 and 0.76 V, because the column gate loses gain there (see the column gate notes). Excursions of
   80 and 130 mV with a servo three times faster still left dies 15 and 22 (trip points 0.728 and 0.755 V) short of
   the lower crossings. The bench now uses 150 and 280 mV, which pass both thresholds down to a gain of 1.8, and
   all 30 ss dies give values of 6.4 to 11.1 % (signoff sim threshold at ss, 30 samples). The faster ramp reads each
   threshold 0.1 to 1.1 mV further out than the 80 and 130 mV ramp did at ss (samples 1, 5, 10 and 20 compared).

Stage 1 release step
   Releasing stage 1 stepped gate1 by about -1 mV at ff, because only the nMOS of the transmission-gate switch has a
   channel at the 0.31 V trip point, so the pMOS charge that should cancel it is missing. The stage 1 switch is now
   an nMOS T switch with a dummy on gate1 that turns on an inverter delay after the inner switch turns off. A
   half-size dummy did not cancel, because the small middle node of the T sends most of the inner switch's charge to
   gate1: with the inner switch at 0.3 um the release step was -0.33, +0.34 and -1.95 mV at tt, ss and ff for a
   0.15 um dummy and +1.14, +1.40 and +0.03 mV for a 0.21 um dummy (no mismatch). The share that reaches gate1 grows
   with the switch overdrive, so no single dummy width cancels it at every corner. The dummy is 0.18 um, which
   leaves about 1 mV at gate1 at ss and ff. A slowed edge on the inner switch made the spread worse and was dropped.

Stage 1 leakage at 125 C
   The floating stage 1 gates drifted at 125 C. An operating point of the switch devices at ff and 125 C showed
   14 pA into gate1 from the pMOS switch at balance (117 pA with out1 high) and 1.2 nA of subthreshold current
   through the off nMOS switch once out1 falls to 0 V. The T switch parks its middle node on a trip point replica
   while the stage evaluates, so the inner switch sees only the signal across it (0.16 pA at balance, 1.4 pA at
   60 mV), and no pMOS sits on gate1. The dummy adds 2.2 pA of gate current at ff. Switching the margin on the
   second address's edge was not needed for leakage and would have needed clk in the phase block.

Flag reads valid without a bias
   With iref missing, az3 stays high, both NORs are forced low and their XOR read valid. The detector now squares
   each chain on two rails that autozero forces low, and a pair reads valid only when both chains give the same
   decision. The flag flop is cleared by rstn and by a bias sense (a vbp unit against a weak sink), and it stores
   the valid bit, so a cleared flop reads flag 1. The extractor's flop is cleared by rstn, so bit reads 0 until
   the first pair is latched.

Threshold bench operating point at ss
   The trip-point search by operating points failed to converge on one die at ss. The bench now holds the driven
   cell at its own trip point with a slow bench servo during the first microsecond of the transient, then freezes
   it, so no operating point is needed.

Offset from the phase block's ramp on vbp
   Every chain kept a systematic offset of about +0.7 mV (extractor 0.72 mV at tt, detector thresholds 0.6 to
   0.75 mV high at tt, found by bisection). The stage outputs drifted by about 10 mV for 300 ns after release while
   their gates held still. The cause was the phase block's first ramp, charged by a vbp unit on the comparators' bias
   line. At the end of each ramp that unit slid into triode, and its gate charge moved vbpd by about 1 mV just as the
   stages released, so the staggered autozero stored the disturbed levels. With the ramp's bias taken from a separate
   line the drift vanished. The ramp is now charged by an unstarved pMOS, so the phase block draws nothing from vbp.
   The extractor offset is now 0.03 mV at tt, 0.008 mV at ss and 0.23 to 0.24 mV at ff (offset bench, 2 samples),
   and the detector threshold errors fell to 0.61, 0.63 and 0.93 mV (detector_margin bench, tt, ss and ff).

Stage 1 release step
   The stage 1 release step changes by several millivolts with the dummy width and the corner, but it does not reach
   the offset. Stage 2 is still in autozero when stage 1 releases and stores the step. The extractor offset was the
   same (0.69 to 0.75 mV, tt, sample 2) with a 0.15 um and a 0.18 um dummy, and with a T switch in stage 2. The dummy
   stays at 0.18 um.

Detector thresholds shrinking at 125 C
   At ff both detector thresholds came out 7 to 9 percent below the applied margin (5.4 mV error at the 50 mV
   margin). The margin step drives stage 2 of each chain to a rail for the whole evaluation, and the stage 2
   transmission gate then leaks through its nMOS (Vgs near 0, Vds up to 0.6 V). Its gate drifted by 10 mV/us at the
   25 mV margin and 24 mV/us at 50 mV, so the loss grew with the margin and looked like a gain error. At ff and 27 C
   the gain error was gone. Stage 2 of both chains now has the stage 1 T switch, parked on the same trip point
   replica, and the ff error is 0.93 mV.

Threshold ramp reads high
   The detector bench takes each threshold as the mean of a falling and a rising crossing of a ramp. The chains
   recover from saturation more slowly on the rising crossing, so the mean reads about 0.4 to 0.5 mV above the static
   threshold found by bisection at tt (25.5 mV against 25.0 to 25.2 mV at the 25 mV margin), also with a ramp three
   times slower. The bench keeps the ramp, because a bisection of four thresholds would cost about 15 CPU minutes a
   corner, and its error is on the safe side of the limit.

Well tie of the second T stage
   The first drawing of the detector with a T switch in stage 2 failed NBL.b at two places, because the well taps of
   stages 2 and 3 faced each other 1.5 um apart. Stage 2 now has no tap of its own and shares stage 3's.

Settling with the T switches
   The former settle bench at ss gave 0.0066 and 0.0035 mV (samples 1 and 2) with the reworked comparators, the same
   as before the rework, so the 1.79 mV reported for this corner was not reproduced. The bench now scans 16 cells,
   one in every row and every column, and steps between the highest and lowest of them while the chains evaluate. It
   compares the value 0.4 us after each step with the value 1.45 us after it. At ss the steps are 562 and 357 mV and
   the error is 0.0018 and 0.0010 mV.

Time step failure in the settle bench
   With the chains evaluating, the settle bench stopped with 'timestep too small' at 2.52 and 2.55 us of its step
   run at ss (both samples), as the chains were released. The step run now tightens the truncation error control
   (trtol=1) as the other comparator benches do. The scan run, in which the chains stay in autozero, keeps the
   default, because with trtol=1 the whole bench took over 10 CPU minutes at ss.


Latch input pair at the stage 3 trip point
   A first StrongARM latch with an nMOS input pair took 7.1 ns to decide 1 mV at tt and did not decide within 10 ns
   at ss, -40 C and 1.08 V (scratch latch deck, inputs at the stage 3 trip point). Stage 3 trips at 0.30, 0.40 and
   0.48 V at ff, tt and ss, where an nMOS pair sits at or below threshold. The pair is now pMOS (2u/0.13u, tail
   2u), which decides 1 mV in 1.91 ns at ss, 0.46 ns at tt and 0.28 ns at ff. The extractor and both detector
   chains use the same latch, each with a replica of stage 3 of its own as the reference, so the latch kickback
   never reaches the trip replica that parks the stage 1 and 2 switches.

Stage 3 kicked by its squaring gate
   When az3 fell, the output of the NOR that squared the extractor's stage 3 rose by 1.2 V and kicked out3 by 67 mV
   through the NOR's input capacitance, and out3 took about 6 ns to recover (scratch offset deck at tt, default
   truncation control). This was the toggling of stage 3 after release. The NOR is replaced by the strobed latch,
   whose input pair is off while the chain evaluates, so no gate on out3 switches after release. A swing of -11 and
   +29 mV for about 6 ns remains, from az3n rising an inverter delay after az3, and now drives no gate.

Offset with the latch
   With phase lines from bench sources that keep the latch order (strobe 0.5 ns after az, lat 4 ns later), the
   offset bench runs to its end without trtol=1 and gives 0.070 and 0.086 mV at tt, 0.039 mV at ss and 0.117 and
   0.180 mV at ff (scratch bisection, samples 1 and 2, 90 to 104 CPU s a run).

Detector crossings read at the latch reference
   With the detector thresholds read where stage 3 crosses its latch reference, both thresholds read about 0.9 mV
   high at ff (mismatch sample 1) and detector_margin gave 2.56 mV. The reference sits at 0.31 V, near the low rail
   of the stage 3 swing, so the rising output passes it early and the falling output late, and the two ramp delays
   no longer cancel. The threshold and detector_margin benches read stage 3 at half the supply, where the same run
   gives 1.74 mV.

Wrong crossing on the 50 mV ramp
   With a crossing measure that ignored direction, the up chain at 50 mV took the crossing made during the jump, and
   detector_margin read 4.99 mV at tt. aout behind the bench's 100 kohm peaks only about 8 mV past the threshold, so
   the chain decides once before the ramp starts. Each crossing is now matched by direction. The error is then
   0.91 mV (scratch deck with phase lines from bench sources, tt, sample 1).

Stage 3 switch leakage at ff
   detector_margin read 1.74 mV on ff sample 1 (1.00 mV on sample 2), with all four thresholds shrinking toward
   zero. A static bisection of the latched decisions on the same die (held aout levels, one autozero and evaluate
   cycle each, 8 steps to 0.025 mV, phase lines from bench sources) gave errors of 1.40 and 1.50 mV on the down
   chain, and the ramp reading agreed with it within 0.3 mV, so the circuit was at fault. With only the margin
   applied, stage 3 stays saturated for the first half of each evaluation, and its plain transmission gate then has
   about 1.2 V across it and leaks 1.3 to 2.4 nA at 125 C, which moved gate3 by 29 and 58 mV before the held level
   arrived. Longer switches leak 3 to 9 times more at this kit's halo. Stage 3 of both chains now has the T switch
   of stage 2. The same die then gave 0.45 mV by static bisection, and the bench gives 0.35 and 0.29 mV at ff.

Ramp reading against static bisection at tt
   On tt sample 1 the ramp read the detector thresholds 0.13 to 0.62 mV above the latched static bisection (0.71 mV
   against a static worst of 0.15 mV). The bias comes from the chains' slower recovery on the rising crossing and
   is on the safe side of the limit. The bench keeps the ramp, because a bisection costs about 150 CPU s a margin.

Lat from a ramp
   lat was a pulse while az led a copy of itself delayed by a 22 ns ramp into a plain inverter, and that ramp
   crossing the inverter's threshold was one of the places where the Newton solve ran away at the default
   truncation control. lat now rises after eight kit delay cells (sg13g2_dlygate4sd3_1, 2.75, 3.46 and 2.57 ns at
   tt, ss and ff), which is longer than the slowest latch decision at ss, and az1 closes one more cell later (0.52 to
   0.70 ns, against the 0.31 ns hold time of sg13g2_dfrbp_1 in the kit's Liberty). strobe is the NOR of az-bar and
   az3, so the latches reset once stage 3 closes and stay reset through the evaluation.

Schmitt trigger fold in the phase line
   Each release step now ends in a six-transistor Schmitt trigger, so no plain gate sees a ramp. Without more, the
   triggers stopped ngspice with 'timestep too small' in 6 of 12 stress runs at ss (20 az cycles a run, scratch
   phase bench). The trigger snapped inside one 1 to 2 ns step, and Newton, with no voltage limiting in the PSP
   model, diverged at the fold of the hysteresis loop. A 20 fF cap_cmim on each trigger output slows the snap to
   about 2 ns (10 to 90%), and 12 of 12 runs then reached their end.

Operating point of the phase block at ss
   The operating point of the phase block alone failed at ss, -40 C and 1.08 V through gmin and source stepping,
   for the old block and the new one alike. Its benches therefore start with uic.

Inverter array
--------------

One load unit settled too slowly
   With one 5 uA unit a row's output resistance was about 280 kohm against about 330 fF on aout, a time constant near
   110 ns at tt, which left 1.7 mV of error 0.4 us after an address change. Two units still left 0.9 mV under mismatch.
   Each row load is now three units (15 uA), and the replica cells follow.

Row load switched at its gate
   Switching the load gate between vbp and vdda failed at ss by 68 to 180 mV, because vbp sits near the threshold of
   both switch devices there, and each newly selected row kicked vbp by about 25 mV for 100 ns. The load gates now stay
   on vbp and a series pMOS between vdda and the load turns the row off. It drops 2 to 5 mV at ss.

Column gate at ss
   At ss and -40 C the column transmission gate (nMOS 0.3 um, pMOS 0.6 um) dropped 0.3 V of the 15 uA row current,
   since its nMOS is nearly off at the trip point. The cell left saturation and its gain fell to 1.4, so the
   fingerprint collapsed at ss. The gate is now nMOS 1.2 um with pMOS 2.4 um. It drops under 40 mV and the cell gain is
   9.0 to 9.4 at every corner (dc sweep of one cell path, tt, ss and ff). The replica copies the new sizes.

Column gate dead zone at ss and -40 C
   A dc sweep of one cell path with nominal models shows the gain falling to 1.8 at 0.71 V at ss, -40 C and 1.08 V,
   against 9 to 32 elsewhere between 0.5 and 0.9 V. There the gate's nMOS has run out of Vgs (vddd less a body-lifted
   threshold) and its pMOS has not yet turned on. Wider gates only move the dip. A 4.8 um pMOS puts it at 0.67 V and
   10 um at 0.64 V, with the same least gain, and a 6 um nMOS raises the least gain only to 3.4. No other corner in
   the sweep (ss at 125 C, tt, ff at 1.08 and 1.32 V) has a dip below 5. The transfer stays monotonic, so a cell in
   the dip keeps its bit, and only its difference to a neighbour is compressed, which reads as a flag. The gate stays
   at 1.2 and 2.4 um, because the dip would stay inside the spread of cell outputs (about 0.23 V sigma) at any width,
   and a wider pMOS loads every row line.

Cascode peak behind the column gate at ss
   The settle bench at ss (sample 2) left 8.1 to 8.4 mV in autozero 0.4 us after a 525 mV step into a cell at
   0.457 V, whose time constant was near 97 ns. A dc sweep of one cell path (nominal models, scratch deck) showed
   that between 0.45 and 0.6 V the column gate's nMOS is saturated while its 2.4u/0.13u pMOS is off, so the gate
   cascodes the cell and leaves only the load's output resistance, about 750 kohm. More load units alone did not
   cure it (five units still left 490 kohm). The column pMOS is now 4u/0.5u, whose lower threshold (halo) keeps it
   conducting there, and the load is four units (20 uA). The slowest of 16 scanned cells now settles with a time
   constant of 46 to 56 ns at tt and ss, and the autozero error 0.4 us after the step into it is 0.002 to 0.011 mV
   (settle bench, 2 samples each). Moving the column switch into the cell's source cured the cascode as well, but
   the specification asks for a transmission-gate column select, so it was not kept.

Dead zone of the row gate at ss
   With the column gate mended, aout still saw about 240 kohm near 0.53 V at ss and -40 C, because the row gate
   (nMOS 0.6u, pMOS 1.2u, L 0.13 um) is off on both sides there. The row pMOS is now 4u/0.5u, whose lower threshold
   closes the zone, and the nMOS is 1.5u/0.13u. A longer nMOS (L 0.25 um) let the fifteen off rows pull aout by
   about 30 mV at ff and 125 C, so it stays short. The replica cells copy both gates. The wider row pMOS on the six
   replica outputs lowers the replica pole to 10 to 14 MHz, and the loop bench gives 74, 92 and 47 deg and 17, 15
   and 11 dB at tt, ss and ff (no mismatch), with the compensation unchanged.

Power block
-----------

Decoupling of vddd
   The vddd decoupling was cut from 20 pF to 5 pF while a simulator time step failure was chased, and the cut did
   not cure it. The failure turned out not to involve vddd at all (see the time step notes under the read bench), so
   the decoupling is back at 20 pF.

Operating point in power-down
   At ss the transient's initial operating point with pd high did not converge, because with both headers off most
   nodes float. Every bench that starts in power-down now starts its transient from zero node voltages (uic), which is
   also the state after a long power-down.

Bit pulse at wake
   The wake curve of the read at tt (CI run of commit 4eb174d, mismatch sample 1) showed bit at 1.2 V for 4.4 ns
   just after pd fell, 2 us before rstn rose. The output gates took pd and its inverse, so bit and flag followed
   bitn and flagn as soon as pd fell, while vddd was still near 0.1 V and the comparator outputs were not yet
   driven. The gates now take rstn and its inverse, which rise on the second clk edge after pd falls, when vddd has
   long settled, so bit holds 0 and flag holds 1 until rstn rises. The power bench counts the wakes in which either
   output leaves its level before rstn (own row outputs_held_until_reset): 4 with the old gates, 0 with the new ones
   (signoff sim of the power bench at tt, schematic), and the planted fault outputs_released_by_pd restores the old
   gates.

Read bench
----------

Operating points were too slow
   An operating point of the whole circuit took 8 to 13 CPU s with gmin stepping, and a dc sweep over the 32 addresses
   needed gmin stepping at every point, so 160 static points took over 20 CPU minutes a run. The static output of
   each address is now taken from one quasi-static transient per condition, in which the macro is awake, held in
   autozero, and each address is held for 0.5 us and read 10 ns before the end of its hold. The settle bench shows aout
   within 0.01 mV of its final value 0.4 us after a change at ss, so the hold is long enough.
   A second try, with the reference taken from a dc sweep of the challenge position (``dc vidx``), fared no better
   at tt. Every point needed gmin stepping, at 30 to 90 CPU s a point, even with steps of 0.01 that change no input,
   with ``itl2=300`` and with ``rshunt`` of 1e9 or 1e11 ohm. It was stopped after a few points each time. The static
   reference therefore stays a transient, and the finding that it shares the read's settling error stays open.

Static reference in the read's own order
   The quasi-static run visited the addresses in the challenge's order, so the second address of every pair settled
   from its own pair mate there as in the read, and a half-settled aout was judged against itself. The run now
   visits every pair's first address before any second one. With that order the ss read of sample 2 showed an aout
   6.46 mV from its static value 0.4 us after an upward step from 0.376 to 0.566 V (pair 9), and 4.4 mV at 0.49 us,
   a time constant near 0.23 us (signoff run of gorkey.toml, extracted comparators). Near 0.55 V at ss and -40 C the
   cell path gains about 30, so the row line's output resistance is about three times that at the trip point. The
   settle row steps only between the highest and lowest of 16 cells and misses that level. This stays open as
   read_settling in signoff/pending, and so does the length of the static holds.

Read run over its CPU budget
   A whole-circuit transient costs about 2,400 Newton iterations a microsecond at about 9 ms each, so 20 to 26 CPU
   seconds for each simulated microsecond. Enrolment and four re-reads with their static runs come to about 275
   simulated microseconds, over 1.5 CPU hours a run against the 20 minutes planned. The read bench in CI therefore
   makes one read at the corner's own supply and temperature with its static run, and the enrolment with the four
   re-reads runs outside CI (make reread). reread_flips stays open until then.

Re-read out of CI again
   The read bench was first made to enrol and re-read at every corner, with the default truncation control and a
   20 ns largest step. Every read at tt then stopped 13 to 18 ns after a release (transient_robustness). With
   trtol=1 and a 5 ns largest step a single corner read costs 24 to 32 CPU minutes (CI run of commit 57cf178), so
   enrolment with four re-reads would cost over two CPU hours a run. The CI read bench therefore reads once at the
   corner's own supply and temperature, and benches/reread.sp holds the re-read for make reread. With the row
   path repaired, the quasi-static run holds each address 0.9 us instead of 2 us.

Time step failures at comparator decisions
   Reads, the threshold bench and the comparator benches stop with 'timestep too small' at phase-block edges and at
   comparator decisions, in 20 to 40 percent of runs with ngspice's default truncation control, and the threshold
   bench at tt without trtol=1 stops in 16 of 16 samples between 1.52 and 3.54 us. The node that the message names is
   only the first node of the netlist (mirror, pd, iref, refdiode or vbpd, by deck), so it says nothing about the
   cause.

   The cause was found with a scratch wrapper around the kit's compiled PSP model that reports every evaluation whose
   terminal voltages or currents leave the normal range (scratch only, not committed). The failure starts inside one
   Newton solve, across a time step of 1 to 2.5 ns in which a phase-block ramp fires its inverter chain and the
   comparator switches it drives release. The iterates swing az2, the stage 2 switch nodes and the latch nodes to 3,
   20 and then 100 V, and after about 30 iterations to 1e7 to 1e11 V, where PSP returns NaN. Two tool properties let
   this happen. PSP 103.6 as compiled for ngspice has no voltage limiting, so nothing bounds a Newton step as ngspice's
   built-in MOS models do. ngspice also restarts a rejected time point of an OSDI device from the last failed iterate,
   because OSDI devices take no predictor, so a retry at one eighth of the step can start from tens of volts. Once an
   iterate is NaN, every retry stays NaN until the step reaches its floor. With the wrapper restoring the node
   voltages of the last accepted solution before each retry, the runs still stopped. The failing solve had started
   from the accepted solution itself, and after its NaN the retries failed even from the restored voltages. A 1 ns
   step limit without trtol=1 fails 16 of 16 samples as well, and so does trtol=1 with reltol
   1e-3. Only the tight truncation control (trtol=1 at reltol 1e-4) keeps the steps across those edges small enough
   for Newton to converge, and it passes 16 of 16 samples at about twice the CPU time. These other changes made no
   difference in earlier trials: itl4, chgtol, pivrel, vntol, rshunt, cshunt, gear or trapezoidal integration, ideal
   resistors for the rppd ladder, ideal capacitors for cap_cmim, lv switches for the margin block's hv switches and a
   10 ohm pd source.

   The read, threshold and comparator decks therefore kept trtol=1, and the read held its step to 5 ns, because one
   tt die stopped at its first az1 release (5.01 us) with a 10 ns step.

Time step failures after the latches
   The slow events that the failures above started from are gone: every comparator chain decides in a strobed
   latch, lat comes from kit delay cells, every release step ends in a Schmitt trigger, every bench source that
   feeds a kit driver has 0.1 ns edges, and every configuration integrates with method=trap. At the default
   truncation control the offset and detector_margin benches at tt (2 samples each) and the threshold bench at tt
   (4 samples) then run to their end. The threshold bench at ss still stops in 4 of 6 samples, and the read at tt
   stopped in every read that it started, 13 to 18 ns after a release (the read's largest step is 20 ns). Each of
   the ss stops that was traced sits where a Schmitt trigger of the release line snaps, with the step already under
   1 ns and the trigger output moving at about 0.2 V/ns. Weaker trigger feedback (0.15u/0.5u) stopped 5 of the same
   6 samples, plain kit inverters in place of the triggers 6 of 6, and itl4=60 changed no stop. With trtol=1 the same 6 ss samples reach their end, so the decks with comparator events
   keep trtol=1 and the read keeps its 20 ns largest step. This stays open as transient_robustness in
   signoff/pending.

Bench drivers with 1 ns edges
   With ngspice's default truncation control the offset bench at tt stopped at 3.50037 us, 0.37 ns into a 1 ns
   edge of its az and clk sources. Every node of the macro had barely moved. The kit buffers that drive az and clk
   were switching, their input half way, with the time step doubling from 53 to 213 ps after the breakpoint, so
   the buffers' first inverters switched inside one step. The same deck ran to its end with 0.2 ns or 5 ns source
   edges. Every bench source that feeds a kit driver now has 0.1 ns edges, so the whole input edge lies between two
   breakpoints, and the drivers still give the macro the edges of a kit buffer.

Trapezoidal integration
   The offset and detector_margin benches at tt (2 samples each) stopped in one sample each with gear integration
   at the default truncation control, and ran to their end with trapezoidal integration. Every configuration now
   uses method=trap at reltol 1e-4.

Settling of the slowest cell
   The settle bench stepped only between the highest and lowest of 16 cells, which are railed and settle fast, and
   only while the chains evaluated. It now scans the 16 cells on the diagonal with holds of 1.5 us, takes each
   cell's residue 0.4 us after it is selected, and steps into the slowest cell from the cell farthest from it, once
   in autozero and once in evaluation. This found the 8.4 mV at ss described under the inverter array.

Static holds against 5 us holds
   Each address of the quasi-static run is held 0.9 us. To show that this is long enough, the static runs of both
   samples at ss and ff were repeated with 5 us holds (scratch copies of the read deck, extracted comparators,
   trtol=1) and compared with the static.txt of the CI run of commit 57cf178. The largest difference over the 32
   addresses is 0.026 and 0.037 mV at ss and 0.0003 and 0.0002 mV at ff, within the 0.1 mV asked of the reference.

Released comparators on a finite vddd
   Without trtol=1 the threshold bench at ss still stopped in 18 of 30 samples, each time where a release trigger of
   the phase line snaps (1.53 to 1.56 us and 3.53 to 3.58 us). Scratch copies of the bench (schematic blocks,
   failing samples only) narrowed it down. With vddd from an ideal source all 8 failing samples ran to their end,
   and so did the comparators alone on an ideal rail, but the comparators alone on a 25 ohm, 20 pF rail failed all 8.
   Kit buffers after the phase outputs made it worse (28 of 30 stopped). So the failure needs the high-gain chains,
   just released, on a supply of finite impedance, where one Newton solve across the trigger's edge couples every
   chain through vddd. With gear integration, no trtol and a 2 ns largest step the same bench ran 30 of 30 samples
   at ss to their end (flag threshold error 6.57 to 12.59%), at about 81 CPU s a run. With a 10 ns largest step
   gear still stopped 4 of 4 samples near 1.515 us, and at tt gear had stopped the offset and detector_margin
   benches once each. The threshold bench keeps trapezoidal integration with trtol=1 until gear is shown at tt and
   ff as well.

Re-read stop at 1.32 V and -40 C
   The re-read at tt (tree of commit 4eb174d, gear, a 5 ns largest step, trtol held at 1 by the XSPICE gateway) ran
   seven of its eight reads to their end, and the read of sample 2 at 1.32 V and -40 C stopped with 'timestep too
   small' at 13.019 us, ngspice naming no cause. A scratch copy of that run, with the quasi-static run left out and
   every node saved from 12.9 us, stopped at the same instant after 779 CPU s. az had fallen at 13.0 us, and ramp1
   of the phase line, discharged by one 5 uA unit, had reached 0.534 V, the falling trip point of the trigger that
   releases stage 2 (0.78 V below vddd), with the trigger's upper1 node rising through 0.91 V. This is the snap of
   a release trigger while the just released chains load vddd, the failure of the note above, now at the fastest
   devices and the highest supply. It is not fixed: that run gives no figure (reread_flips and transient_robustness
   in signoff/pending).

Gateway and sequencer in the read
   The read bench now drives a[7:0], az and msel from the synthesizable sequencer and a small gateway
   (tb/read_gateway.sv), built for ngspice's d_cosim by vlnggen with Verilator. Icarus Verilog was tried first. The
   read deck runs two transients, the quasi-static run and the read, and the Icarus library could not be started a
   second time in one ngspice session, while the Verilator library starts afresh with each tran. The bridges and
   the gateway switch with 1 ps delays, so the pins see the sequencer's edges within a few picoseconds of the old PWL
   bench's. On a 3-pair read at tt the two benches gave the same figures. Note that ngspice holds trtol at 1
   whenever the circuit holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"), so the read cannot
   run at the default truncation control while the gateway is a d_cosim device. The read deck sets no trtol
   itself. It integrates with gear and keeps a 5 ns largest step, because trapezoidal steps had stopped the ff read
   of sample 1 at a release of the phase line.

Flagged pairs at ss on other dies
   The inverter added to the power block (see Bit pulse at wake) shifts every later mismatch draw of the
   kit, so the CI run of commit 55947c8 read other dies than the runs before it. At ss both reads flagged pairs whose
   static differences were -117 to -605 mV (5 pairs of sample 1, 4 of sample 2), every one of them negative, so one
   detector chain did not decide those pairs, and wake then came at the first valid pair, 6.0 and 10.0 us after pd
   fell. The settle bench at ss left 5.13 mV on sample 1. tt and ff read with 0 errors, and the earlier dies read
   with 0 errors at every corner. A scratch copy of the ss read of sample 1, run to the end of pair 0 (-118 mV) with
   every node saved (319 CPU s), shows the cause of the flags. A negative difference rails stage 3 of both detector
   chains at vddd, which turns off the chain input of each pMOS latch, so each latch resolves on its reference side
   alone. The down latch crossed half supply 2.44 ns after strobe, its buffer 3.39 ns and valid 3.67 ns, while lat
   rose 3.56 ns after strobe and clocked flag 1. A positive difference rails stage 3 low, the input device conducts
   fully, and the latch resolves faster, which is why only negative pairs were flagged. The lat delay of eight kit
   delay cells was sized on the latch alone; it must also cover the buffer, the a22oi, the inverter and the flop's
   setup at ss, -40 C and 1.08 V with margin. In a second scratch copy, eight more delay cells placed after the
   detector in the netlist, so that no draw of the die moved, put lat 7.01 ns after strobe, and pair 0 read valid
   (396 CPU s). The design does not have them yet (function, wake and aout_settling in signoff/pending; the settle
   miss has not been looked at). The earlier dies passed by their draws, so two samples a
   corner do not show that the detector decides every pair at ss.

Comparator layouts
------------------

These notes come from the drawn checks of signoff (``--only drc,lvs,pex``) on build/layout/gorkey_extractor.gds and
build/layout/gorkey_detector.gds, run by hand while the layout scripts were debugged.

Buffer pins off the grid
   The kit buffer pins are centred off the 5 nm grid, so the 0.2 um Metal4 risers from the latch buffers came out
   0.195 um wide (M4.a). The detector script rounds each riser to the grid. A q riser placed 0.5 um from the latch's
   own Metal3 stack left a notch (M3.b), so each q riser starts on the far end of its crossing.

Row well over the kit cells
   The flop showed NW.d and NW.e errors, and LVS lost two of its nMOS. A single NWell box drawn along the standard
   cell row filled the notches in the kit cells' own wells and covered nMOS channels. The row well is gone. Each kit
   cell keeps its own well, and cells either abut or stand more than NW.b (0.62 um) apart.

Split pSD between the load and its switch
   pSD.b failed between the load pMOS and the pMOS switch beside it, whose implants were 0.16 um apart. One pSD box
   now covers both.

Second nBuLay beside the first stage
   The replica's own ntap1 put its nBuLay 0.42 um from the stage's, against NBL.b (1.5 um). The replica shares the
   stage's well tie.

Stacked pins of the NOR
   In the detector az3 was shorted to the NOR outputs, because pin B of sg13g2_nor2_1 lies right under pin Y and both
   rose on Metal2 at the same x. A pin with another pin right above it now steps aside on Metal3 before it rises.

Standard cell risers across the channel
   az1n and az2n were shorted where the az2n drop from a stage and the riser from the az1n inverter used the same x
   on Metal2. The risers from the standard cells now run on Metal4, which nothing else uses in the channel.

Vias off their size
   Via1 and Via2 came out 0.185 or 0.195 um wide (V1.a, V2.a), because each edge was rounded to the 5 nm grid on its
   own. A via centre is now rounded first.

Unit capacitors off grid
   The unit capacitor of the detector is 2.875 um square, so its centre lines fall off the 5 nm grid, and the dummy
   straps failed the off-grid rules of TopMetal1 and TopVia1. Every drawn box is rounded to the grid.

Dummy capacitors
   A dummy unit with a floating top plate would be an extra capacitor in LVS. Each dummy has its top plate joined to
   its own bottom plate through a Metal5 tab and a TopVia1, and both are tied to vss, so LVS drops it as a shorted
   dummy.

Phase lines beside the extractor's gate nodes
   On the extracted bit extractor the residual offset was 3.12 mV at ff against 0.23 mV on the schematic. The az2n
   and az3n lines climbed on Metal2 0.4 um from the gate spines of stages 2 and 3 and coupled 0.49 fF to each gate, so
   the release steps of gate2 and gate3 grew from under 1 mV to 14.5 and 9.4 mV. Removing those couplings alone from
   the extracted netlist brought ff back to 0.24 mV. The azn lines of stages 2 and 3 now step 2.4 um out from the
   spine before they climb, and the gate risers climb on Metal4. ff gives 0.37 mV (signoff sim offset at ff on the
   extracted layout). tt and ss still stop with 'timestep too small' at one step of the search each.

Phase lines beside the detector's gate nodes
   On the extracted detector the threshold error was 1.96 mV at ff. The up and down chains extract as mirror images
   (gate nodes within 0.06 fF), and both thresholds moved down together. The azn wiring of the stage cells coupled
   0.2 to 0.48 fF onto the gate nodes and left stage 2 and 3 far from their trip points after release. The az3n drop
   now steps out from the gate spine, and the margin switch pairs are swapped so that the msw edge after the last
   release pulls gate1 the other way. The error is 1.30, 1.17 and 0.79 mV at tt, ss and ff (signoff run
   signoff/gorkey_detector.toml). About 0.1 to 0.2 fF of azn coupling remains inside the shared stage cells.

Sequencer
---------

These notes come from the sequencer bench (tb/run_sequencer.sh), the reset test and the flow (flow/run.sh), run
through ``signoff sim`` while the sequencer was debugged.

First pair a cycle late
   The first cut took the challenge one address a cycle. The second address of the first pair then reached the
   sequencer only after the pair had started, so the first pair ran one clock cycle late and the first bit came 1 us
   later than the architecture's read timing from the rstn edge. The gateway now presents both addresses of a pair at
   once (pair_first, pair_second and pair_valid), the sequencer takes a pair on a falling edge with az high, and a
   pair presented during reset is taken on the falling edge 0.5 us after rstn rises. The sequencer bench checks that
   edge, and it reads the first bit 3.998 us after pd for pd falling 2 ns after a rising edge.

Model
-----

Cell offsets taken at one bias point
   The first model bench converted each cell's drawn threshold shift into an input-referred offset with the nominal
   device at a fixed 20 uA and Vds equal to Vgs. The model's pair differences then came out 5 to 10 percent smaller
   than the transistor read's at every pair, and the agreement was 21.8 and 19.1 mV rms at tt against 15 mV. The
   bench now rebuilds every cell path and the replica from their own drawn transistors, with the draws read back from
   the transistor run of the same seed, on the nominal bias, and refers each path's output to the nominal transfer
   curve at the model's own trip point. The agreement is 1.48 and 0.54 mV rms at tt (signoff sim model, samples 1 and
   2, schematic blocks with the extracted comparators), at about 305 CPU s a run.
