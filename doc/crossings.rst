Corner crossings
================

The corners of the specification move process, supply, temperature and passives together. The ss corner pairs slow
MOS with wcs rppd and cap_cmim at 1.08 V and -40 C, and the ff corner pairs fast MOS with bcs passives at 1.32 V and
125 C. A block can hold at both and still fail where the pairing is broken, for example slow MOS at 125 C, or fast
MOS with high resistance and large capacitors. The crossings run the block benches at four such corners and judge
their figures against the limits of the specification rows, unchanged. They run from the schematics, outside CI.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10

   * - Corner
     - MOS
     - vdd (V)
     - Temperature (C)
     - rppd
     - cap_cmim
     - HBT
   * - ss_hot
     - ss
     - 1.08
     - 125
     - wcs
     - wcs
     - wcs
   * - ff_low_vdd
     - ff
     - 1.08
     - 125
     - bcs
     - bcs
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 125
     - wcs
     - wcs
     - bcs
   * - ss_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - bcs
     - wcs

The first two corners keep the passives of their parent corner and change only supply or temperature. The last two
hold the transistors at their parent corner and swap the passives. The macro contains no HBT, so the hbt key only
keeps the model set complete.

Benches
-------

The configuration lists the same leaf cells as the sign-off configuration and every block bench except the
whole-circuit read, which costs about 40 CPU minutes a run. Rows with mismatch samples keep their sample count and
statistic, and every row runs at all four corners.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Bench
     - Blocks
     - Rows
   * - pd
     - power, whole macro in power-down
     - powerdown_current
   * - power
     - power
     - none
   * - margin
     - margin
     - none
   * - loop
     - regulator, array replica, margin
     - loop_phase_margin, loop_gain_margin, regulator_headroom (2 samples), regulator_offset (8 samples, sigma)
   * - startup
     - regulator, whole macro
     - regulator_startup
   * - settle
     - array, whole macro
     - aout_settling (2 samples)
   * - offset
     - extractor, phase, margin, power
     - extractor_offset (2 samples)
   * - detector_margin
     - detector, phase, margin, power
     - detector_margin
   * - iref_open
     - detector, whole macro
     - flag_failsafe
   * - threshold
     - detector, margin, regulator, array
     - flag_threshold (30 samples)

Running the crossings
---------------------

Run the crossings from the project's root with:

.. code-block:: console

   make crossings

This runs ``signoff run benches/crossings.toml -j 2 --out build/crossings``, which simulates every bench that a row
uses, two ngspice runs at a time with one thread each, and leaves the table in build/crossings/spec/table.md and
build/crossings/spec/values.csv. Each run's deck and log are in build/crossings/spec/BENCH/CORNER. The margin and
power benches have no row, so ``signoff run`` skips them. To print their figures, run:

.. code-block:: console

   signoff sim benches/crossings.toml margin power --corner ss_hot,ff_low_vdd,ff_wcs,ss_bcs -j 2 --out build/crossings_blocks

The whole run takes about six CPU hours, or three hours at two runs at a time. Four of them are the threshold row's
120 runs (30 samples at each corner, about 2 CPU minutes each), and the rest is mostly the settle, loop and offset
samples.

Results
-------

The figures below come from the schematics, simulated in ngspice 45 with the kit's models at commit 8c08a47, with
ip/ unchanged, on 24 December 2026. They predate the comparator latches, the new phase line and the repaired row
path, and make crossings has not been run on those circuits yet (corner_crossings in signoff/pending). They were
taken in three runs:

.. code-block:: console

   signoff run benches/crossings.toml -j 2 --out build/crossings
   signoff sim benches/crossings.toml settle offset loop margin power --corner ff_low_vdd,ff_wcs,ss_bcs -j 2 --out build/crossings_samples
   signoff sim benches/crossings.toml pd margin power --corner ss_hot -j 2 --out build/crossings_ss_hot

The first run used an earlier form of the configuration, in which the sampled rows named no corners and pd had
5 minutes. Those rows therefore ran their samples at ss_hot alone, and the second run added the other three corners.
The third run repeated pd at ss_hot with 15 minutes. The threshold row was added afterwards and has been run at
ff_low_vdd alone, with the threshold bench's 150 and 280 mV excursions
(``signoff sim benches/crossings.toml threshold --corner ff_low_vdd --samples 30 -j 2 --out build/crossings_thr``).
A value range is the least and greatest of the samples.

.. list-table::
   :header-rows: 1
   :widths: 16 18 9 15 14 14 14

   * - Row
     - Figure
     - Limit
     - ss_hot
     - ff_low_vdd
     - ff_wcs
     - ss_bcs
   * - powerdown_current
     - pd.idd_ua (uA)
     - at most 2
     - 0.051, met
     - 0.338, met
     - 0.384, met
     - no figure, ngspice found no operating point, missed
   * - loop_phase_margin
     - loop.pm_deg (deg)
     - at least 45
     - 65.7, met
     - 54.9, met
     - 70.7, met
     - 75.8, met
   * - loop_gain_margin
     - loop.gm_db (dB)
     - at least 10
     - 15.7, met
     - 12.4, met
     - 16.2, met
     - 14.4, met
   * - regulator_startup
     - startup.settle_us (us)
     - at most 1.5
     - 1.16, met
     - 0.79, met
     - 0.77, met
     - 0.80, met
   * - regulator_headroom
     - loop.pair_vds_margin_mv (mV), 2 samples
     - at least 50
     - 139 to 174, met
     - 220 to 256, met
     - 357 to 400, met
     - 252 to 298, met
   * - regulator_offset
     - loop.offset_mv (mV), sigma of 8 samples
     - at most 3
     - 1.41, met
     - 1.40, met
     - 1.40, met
     - 1.47, met
   * - aout_settling
     - settle.settle_err_mv (mV), 2 samples
     - at most 1
     - 0.061 in sample 1, sample 2 did not finish in 15 minutes, missed
     - 0.25 to 0.31, met
     - 0.39 to 0.61, met
     - 0.0034 to 0.0068, met
   * - extractor_offset
     - offset.offset_mv (mV), 2 samples
     - at most 1
     - 0.039 in both, met
     - 0.12 to 0.13, met
     - 0.195 in both, met
     - 0.0078 in sample 1, sample 2 stopped with 'timestep too small', missed
   * - detector_margin
     - detector_margin.margin_error_mv (mV)
     - at most 1.5
     - 0.81, met
     - 0.76, met
     - 0.63, met
     - 0.70, met
   * - flag_failsafe
     - iref_open.flag_valid_count (pairs)
     - at most 0
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - flag_threshold
     - threshold.error_pct (%), 30 samples
     - at most 25
     - not run
     - 11.4 to 14.8, met
     - not run
     - not run

Failures
--------

Every run of the loop, startup, detector_margin, iref_open, margin and power benches finished, and every figure that
was measured meets its limit. These runs gave no figure:

* pd at ss_bcs. ngspice found no operating point. Gmin and source stepping failed, every node went to NaN and the
  run stopped with 'timestep too small' at the initial time point (ngspice names refdiode, the bench's reference
  mirror). The same deck fails in the same way at the specification's own ss corner (1.08 V, -40 C, wcs passives),
  where the powerdown_current row is never run
  (``signoff sim signoff/gorkey.toml pd --corner ss -j 1 --out build/crossings_pd_ss``), so the cause is the cold ss operating point of the powered-down
  macro and not the passives. The startup and iref_open benches start from initial conditions (uic) and do not
  meet it.
* pd at ss_hot, first run only. It had not finished after 5 minutes. The third run, allowed 15 minutes, finished in
  5.2 minutes and gave the 0.051 uA in the table.
* settle at ss_hot, sample 2. The run had not finished after its 15 minutes, while sample 1 at the same corner
  finished in 5.4 minutes. The log ends at the initial solution, so ngspice gives no reason.
* offset at ss_bcs, sample 2. Two of the nine bisection steps stopped with 'timestep too small' at 3.52 us, 20 ns
  after az rises and the bit is latched (ngspice again names refdiode). The run is void, and its printed 0.0078 mV
  rests on the seven steps that finished. This is the time step failure at comparator edges that the open item on
  transient robustness describes.

Note that both offset samples at ss_hot read 0.039 mV, and both at ff_wcs 0.195 mV, because each pair falls in the
same 15.6 uV bracket of the bisection.

Figures without a row
---------------------

The margin and power benches have no row in the specification. Their main figures are given below for comparison with
the design targets of a 25 and 50 mV margin and 5 uA bias units.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_hot
     - ff_low_vdd
     - ff_wcs
     - ss_bcs
   * - margin.margin25_mv (mV)
     - 24.3
     - 22.5
     - 28.3
     - 22.0
   * - margin.margin50_mv (mV)
     - 48.6
     - 45.0
     - 56.6
     - 43.9
   * - margin.vbn_ua (uA)
     - 4.45
     - 5.11
     - 5.29
     - 4.99
   * - margin.vbp_ua (uA)
     - 4.34
     - 4.90
     - 5.09
     - 4.86
   * - margin.iref_pd_na (nA)
     - 0.34
     - 2.65
     - 2.60
     - 0.039
   * - power.rstn_after_us (us)
     - 2.00
     - 2.00
     - 2.00
     - 2.00
   * - power.drop_a_mv (mV)
     - 10.7
     - 7.8
     - 5.8
     - 10.6
   * - power.idd_on_ua (uA)
     - 0.33
     - 4.99
     - 15.2
     - 0.098
   * - power.idd_pd_ua (uA)
     - 0.053
     - 0.339
     - 0.385
     - 0.030

The margin follows the rppd sheet resistance at a fixed iref, so it is 10 to 13% off its target at both passive
crossings and at ff_low_vdd, low with bcs and high with wcs resistors. At ss_hot the bias unit currents are 11 to 13%
low and the margin is 3% low. The flag threshold row judges these shifts. At ff_low_vdd, where the margin is 10%
low, it is met with 14.8% at worst, and at the other crossings it has not been run.
