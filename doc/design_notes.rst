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

Read bench
----------

Operating points were too slow
   An operating point of the whole circuit took 8 to 13 CPU s with gmin stepping, and a dc sweep over the 32 addresses
   needed gmin stepping at every point, so 160 static points took over 20 CPU minutes a run. The static output of
   each address is now taken from one quasi-static transient per condition, in which the macro is awake, held in
   autozero, and each address is held for 0.5 us and read 10 ns before the end of its hold. The settle bench shows aout
   within 0.01 mV of its final value 0.4 us after a change at ss, so the hold is long enough.

Read run over its CPU budget
   A whole-circuit transient costs about 2,400 Newton iterations a microsecond at about 9 ms each, so 20 to 26 CPU
   seconds for each simulated microsecond. Enrolment and four re-reads with their static runs come to about 275
   simulated microseconds, over 1.5 CPU hours a run against the 20 minutes planned. The read bench in CI therefore
   makes one read at the corner's own supply and temperature with its static run, and the enrolment with the four
   re-reads runs outside CI (make reread). reread_flips stays open until then.

Time step failures at comparator decisions
   Reads, the threshold bench and the comparator benches stop with 'timestep too small' at phase-block edges and at
   comparator decisions, in 20 to 40 percent of runs with ngspice's default truncation control. With ngdebug set,
   ngspice shows that every node of the solution turns to NaN first. After that each retry at a smaller step fails as
   well, until the step reaches its floor. The node that the message names is only the first node of the netlist
   (mirror, pd, iref, refdiode or vbpd, by deck), so it says nothing about the cause. The smallest failing case holds
   the extractor and the detector alone, with ideal bias, bench-driven phases and aout fed through 100 kohm. It
   fails in 5 of 16 runs at tt (default options, 16 aout levels). It fails in none of 16 when the output flops keep
   their D inputs static or when the logic after stage 3 is removed, and the Newton iterations then fall by a third.
   These changes made no difference to the failure rate: itl4, chgtol, pivrel, vntol, rshunt, cshunt, gear or
   trapezoidal integration, reltol 1e-3 or 1e-4, ideal resistors for the rppd ladder, ideal capacitors for cap_cmim,
   lv switches for the margin block's hv switches, a 10 ohm pd source, and the vddd header (absent from the smallest
   case). Single PSP devices driven over plus and minus 1000 V in transient gave no NaN, and the model and ngspice
   perform invalid floating-point operations routinely, so trapping the first NaN pointed nowhere. The cause is not
   found. Tightening the truncation error control (trtol=1) lets most runs pass at about 1.5 times the CPU time, so
   the read, threshold and comparator decks carry it. It is listed in signoff/pending as a workaround, not a cure.
