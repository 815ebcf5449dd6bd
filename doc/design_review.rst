Design review
=============

The plan of gorkey was reviewed before any design work by reviewers who had no part in it and who worked from the
requirements and the plan alone. They worked concrete cases by hand at the worst corner and reported only faults that
they could show. A second review of the plan later added two cases (rows 10 and 11). The first release was then reviewed
the same way, from its netlists, benches and waveforms, and by reading other dies and another challenge as a new user
would. Rows 12 to 18 hold its findings. The second release was reviewed the same way, with its read profiled and its
re-read run once at every corner, and rows 19 to 27 hold those findings. No limit of the specification was eased by
any fix.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - With the load gate on vin, at ss, -40 C and 1.08 V the cell nMOS (about 0.65 V threshold) and a pMOS load
       (about 0.5 V) together need more than the supply. Both sit below threshold at the trip point, a cell carries
       under 1 uA and aout settles in 0.1 to 2 us against the 60 ns needed.
     - serious
     - Row, replica and comparator loads are pMOS current sources on vbp (5 uA units). The regulator holds the replica
       output at vin. Transmission gates are sized for ss.
     - read bench prints the worst aout settling error 0.4 us after each address change at every corner
       (settle_err_mv). benches/settle.sp steps aout between extreme cells at ss.
   * - 2
     - The replica gain of 10 to 30 lies inside the regulator loop, so plain Miller compensation puts crossover above
       its right-half-plane zero and the loop has negative phase margin.
     - serious
     - rppd nulling resistor in series with the Miller capacitor, crossover below the replica pole, slew checked
       against start-up.
     - loop bench (rows loop_phase_margin, loop_gain_margin) and startup bench (row regulator_startup) at tt, ss, ff.
   * - 3
     - vin or the array supply moving between the two sampling instants of a pair reaches aout multiplied by the
       stage gain. The comparators' current step on a shared rail moves it by about 3 mV, enough to read a pair of
       railed cells 2 mV apart with the wrong sign.
     - serious
     - At most 30 uV of vin and vdda movement between the sampling instants. vdda (array, replica, regulator,
       margin) and vddd (comparators, logic) have their own headers and decoupling.
     - read bench prints vin_step_uv, vdda_step_uv and min_diff_mv for every read.
   * - 4
     - iref enters an nMOS diode, whose copies only sink current, so vmh and vml both sit at 0 V and the flag
       threshold error is about 100%.
     - serious
     - A pMOS mirror on vbp sources the ladder current, with vml at the ladder foot.
     - threshold bench (row flag_threshold) prints vmh - vml for both margins at every corner.
   * - 5
     - The detector latched the in-margin state onto flagn and the isolation inverted it again, so every flag was
       inverted, and power-down forced the flag to valid.
     - serious
     - flagn is the complement of the flag. Isolation forces bit to 0 and flag to 1 while pd is high.
     - read bench (row function_typical) judges the flag of every pair outside 0.75 to 1.25 times the margin. pd
       bench prints bit_v and flag_v in power-down.
   * - 6
     - With pd falling just after a clock edge and a two-cycle wait, the first bit came just after 5 us.
     - serious
     - Two always-on flops release rstn on the second rising edge after pd falls, and the first pair starts on that
       edge. regulator_startup is held at 1.5 us.
     - read bench drops pd 2 ns after a rising edge (the later wake) at every corner and counts an error when rstn
       is not released on the second edge. make reread also drops it 2 ns before an edge, and the power bench prints
       rstn for both phases.
   * - 7
     - The sequencer sits behind the header, so a reset derived from pd inside that domain would be released while
       its flops are unpowered.
     - serious
     - The always-on synchroniser holds the sequencer in reset until rstn rises. Its leakage is in the power-down
       budget.
     - pd bench (row powerdown_current), and the sequencer_reset bench (row sequencer_held_in_reset): the always-on
       synchroniser with the synthesized sequencer as kit cells on vddd, from a rail that starts at 0 V and at
       0.4 V, counts every sequencer output away from its reset level before rstn rises.
   * - 8
     - An ideal bench current source has nowhere to go once the reference switch opens, and a pMOS switch on the
       iref pin forward-biases its junction into the collapsed rail.
     - serious
     - The bench sources 10 uA through a pMOS mirror with compliance to vdd. The switch is an nMOS in the input
       diode's source leg, and no pMOS junction touches the iref node.
     - pd bench prints vdd_ua, iref_ua and iref_pin_v apart.
   * - 9
     - The CPU budget was low by at least a factor of two, and a stagger built from kit delay cells would take hours
       a run.
     - serious
     - One current-starved delay stage a step. Budgets of 20 CPU minutes a read run and 240 for CI.
     - .ci/run prints the CPU time of every ngspice run, the longest and the total.
   * - 10
     - The vddd header drop changes by about 2.8 mV between autozero and evaluate when two chains stop drawing
       current. With loads biased from a vdda-referred vbp, that step reaches the up chain's input as about 11% of
       the 25 mV margin.
     - serious
     - The comparator and phase-block loads are biased from vbpd, a pMOS diode on vddd, so their gate drive follows
       vddd. Each comparator block also decouples its bias line to vddd.
     - threshold bench at tt, ss, ff with 30 mismatch samples. The threshold bench does not contain the power block
       yet, so the residual vddd step is not in that row (listed in signoff/pending).
   * - 11
     - A sequencer whose az is low in reset first raises az one cycle after rstn rises, so with pd falling just after
       an edge the first bit is latched at 5 us plus the strobe delay.
     - serious
     - az is high while the sequencer is in reset, so the first pair needs no az edge. This rule goes into the
       sequencer (release 3).
     - read bench, which drives the macro through the sequencer by d_cosim, with pd falling just after an edge;
       sequencer bench (row sequencer_bench) checks az in reset and the first pair's timing from the rstn edge;
       reset test (row sequencer_reset).
   * - 12
     - The whole-circuit transient is fragile and slow. Both ss reads stopped with 'timestep too small', three of four
       tt reads on other dies and another challenge stopped the same way, and 8 us of the tt read cost 24 CPU s a
       simulated us with 26% of its points rejected.
     - serious
     - Traced to one Newton solve across a 1 to 2.5 ns step at a phase-block or comparator edge that diverges to
       1e7 V and then NaN. The kit's compiled PSP model has no voltage limiting, and ngspice restarts a rejected time
       point from the failed iterate. The cause lies in the simulator and model, so trtol=1 stays in the affected
       decks as a listed workaround. The vddd decoupling is back at 20 pF.
     - the CI reads at tt, ss and ff. Open in signoff/pending (transient_robustness).
   * - 13
     - At 125 C the floating stage-1 gates of both comparators leak 0.3 to 0.9 mV/us, and the threshold bench applied
       the second address 0.08 us after msw where a read waits 0.43 us.
     - serious
     - The stage-1 switch is an nMOS T switch whose middle node is parked on a trip-point replica while the stage
       evaluates, and no pMOS sits on the gate. The detector's stage 2, which the margin drives to a rail for the
       whole evaluation, has the same switch. The threshold bench is timed as a read.
     - threshold bench (row flag_threshold) with read timing, offset bench (row extractor_offset) and
       detector_margin bench (own row detector_margin, 1.5 mV) at ff.
   * - 14
     - The stage-1 charge injection does not cancel. At ff release stepped the extractor's gate1 by about -1.1 mV,
       1.3 mV at aout, while pairs of railed cells differ by under 1 mV.
     - serious
     - A dummy on the gate node turns on an inverter delay after the inner switch of the T turns off. The step that
       remains is stored by stage 2, which is still in autozero. The offset that was left came from the phase
       block's ramp on vbp, which now has an unstarved pMOS of its own.
     - offset bench, own row extractor_offset (1 mV at tt, ss and ff with 2 samples), also on the extracted layout.
   * - 15
     - The outputs were not fail-safe. Without iref the phase block stops, az1 to az3 stay high, and the flag read
       valid on a constant response. The output flops had no reset.
     - serious
     - Each detector chain decides on two rails that autozero forces low, and a pair reads valid only when both chains
       decided alike. The flag flop is cleared by rstn and by a bias sense, and the bit flop by rstn.
     - iref_open bench, own row flag_failsafe (no pair may read valid with iref open).
   * - 16
     - The static reference shared the read's settling error, because each static sample was taken near the end of a
       0.5 us hold in the challenge's own order, and settle_err_mv compared with a point only 90 ns later.
     - moderate
     - The settle bench now steps between the highest and lowest of 16 cells with the chains evaluating, compares with
       the value after more than ten time constants, and runs at tt, ss and ff. The quasi-static run visits every
       pair's first address before any second one, so no address follows its own pair mate, and it holds each
       address for 0.49 us before it is read. A dc sweep in place of the quasi-static run needed gmin stepping at
       every point and was dropped.
     - settle bench (row aout_settling at tt, ss and ff), read bench, and the static order in the read_check tests.
   * - 17
     - At ss the regulator's nMOS input pair had 66 to 80 mV of Vds, the 200 kohm degeneration turned mismatch into 20
       to 35 mV sigma of input offset, and the margin mirrors were L 16 um, outside the model's range.
     - serious
     - The nMOS pair folds into cascoded pMOS sources held 0.35 V below vdda, the degeneration is gone and every
       device whose mismatch reaches the input is large. The margin mirror units are two 2u/8u devices in series.
       The column gate's dead zone at ss and -40 C (cell path gain down to 1.8 near 0.71 V) is inherent in a
       transmission gate on vddd and moves only 30 to 70 mV with wider gates, so the gate keeps its size and the
       threshold bench's excursions now pass both thresholds down to that gain.
     - loop bench, own rows regulator_headroom (pair_vds_margin_mv at least 50 mV, every corner, 2 samples) and
       regulator_offset (at most 3 mV sigma over 8 samples at tt and ss). margin bench at every corner. threshold
       bench (row flag_threshold, 30 samples at ss).
   * - 18
     - Coverage was misstated. make reread ran only tt, and the read printed vdda steps of 62 to 138 uV against the
       plan's 30 uV with no open item.
     - moderate
     - Every missed budget has a row in signoff/pending.
     - signoff/pending (vdda_step, reread_flips).
   * - 19
     - The comparator and phase events were slow, and they stopped ngspice's default time step. A read took about 920
       accepted points a simulated microsecond, 85% of them in four 100 ns windows a pair, and the Newton failures
       sat where a slow node crossed a logic threshold within one step (the phase line's ramp0 into a plain
       inverter, the extractor's out3 at 0.5 mV/ns into a NOR). trtol=1 only hid it, and 6 of the 60 transients of
       a re-read still stopped.
     - serious
     - The extractor and each detector chain decide in a strobed StrongARM latch with a pMOS input pair, so no
       stage output drives a static gate. strobe rises with az, lat follows after a kit-cell delay longer than the
       slowest latch at ss, and only then does stage 1 close. The latches are reset while stage 3 autozeroes. Every
       release step of the phase line ends in a Schmitt trigger, the bench drivers get 0.1 ns edges, the block
       benches integrate trapezoidally, and the read no longer steps at 2 ns between events. The block decks with
       comparator events still set trtol=1, because the release triggers still stop the threshold bench at ss in
       4 of 6 samples without it. The read sets no trtol, but its gateway is an XSPICE device, so ngspice holds
       trtol at 1 there all the same, and it integrates with gear at a 5 ns largest step (signoff/pending,
       transient_robustness).
     - Every CI deck, and the threshold bench at tt and ss at the default trtol (design notes). CI prints the CPU
       time, iterations an accepted point and rejected share of each read run.
   * - 20
     - The settle row missed the level where aout is slowest. It stepped only between railed cells, and only while
       the chains evaluated. At ss the read's aout was 6.46 mV from its static value 0.4 us after a step.
     - serious
     - The settle bench scans 16 cells with holds of more than five time constants, picks the cell that settles
       slowest, and steps into it from the farthest cell once in autozero and once in evaluation. It found 8.4 mV at
       ss, from the column gate cascoding the cell and a dead zone of the row gate. Both gates now have a long pMOS
       (4u/0.5u), and the row load is four units (20 uA).
     - settle bench (row aout_settling at tt, ss and ff, 2 samples).
   * - 21
     - The static reference held each address 0.49 us, under five time constants at ss, where it left about 4.4 mV on
       a pair 3.7 mV apart.
     - serious
     - Only the read that function judges, at the corner's own supply and temperature, gets a reference, because
       the re-reads are compared with the enrolled bits. With the row path repaired (row 20) the slowest aout time
       constant is 56 ns, and each address is held 0.9 us, ln(0.5 V / 0.1 mV) times 0.1 us.
     - read bench (rows function and function_typical).
   * - 22
     - The re-read ran other comparators than the README named, because benches/offline.toml gave the drawn cells no
       layout keys.
     - moderate
     - Every configuration that names a drawn cell gives it its layout key, so make reread simulates the extracted
       comparators. The re-read is still outside CI, because one read costs 36 to 46 CPU minutes and a run of five
       reads three to four CPU hours.
     - make reread (row reread_flips at tt, ss and ff, in signoff/pending).
   * - 23
     - The README said that every comparator stage autozeroes through a T switch. Only stage 1 of every chain and
       stage 2 of the detector chains do.
     - minor
     - The README describes the switches as built.
     - README.
   * - 24
     - margin.sp and power.sp ran under no row, so signoff never ran them, and the tests that rows 6 and 17 named
       never ran.
     - moderate
     - Own rows margin_50 and margin_25 (the ladder taps within 12% of the margin) and reset_release_after,
       reset_release_before, header_drop_analog and header_drop_digital (power bench).
     - margin and power benches at tt, ss and ff.
   * - 25
     - detector_margin ran without mismatch. With two samples at tt it gave 1.19 and 1.38 mV against 1.5 mV.
     - moderate
     - The row runs with 2 samples. At ff a static bisection of the latched decisions showed the circuit at fault:
       stage 3's plain transmission gate leaked up to 2 nA at 125 C while the margin held the stage saturated.
       Stage 3 of both chains now has the T switch of stage 2.
     - detector_margin bench (own row detector_margin, 2 samples at tt, ss and ff).
   * - 26
     - The extractor configuration never gave its figure at tt and ss, because the extracted offset bench stopped
       with 'timestep too small'.
     - moderate
     - The latch and phase line of row 19.
     - signoff/gorkey_extractor.toml (own row extractor_offset on the extracted layout).
   * - 27
     - signoff/pending labelled transient_robustness as a fault of signoff itself, while its cause lay in the
       design's events.
     - minor
     - The label is gone. The row stays while decks need trtol=1.
     - signoff/pending.
