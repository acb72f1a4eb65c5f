Design review
=============

The plan was reviewed before any design work, from the requirements and the
plan alone, by working concrete cases through it. Each finding below was fixed
in the plan or in the circuit, and each names the test or run that covers it.
A second reading of the plan added R9 and R10, which were checked by the
shortest simulation that could show them. The changes that the first-cut
circuits made to the plan (no header in the unit, the common mode at vdd/7,
C_x across the pair with R_s, the two-rail divider) were reviewed in turn
from the requirements and the circuits, which added R11. That pass also
found wrong figures in comments and notes, which are corrected, and it
checked the trim reach against the expected mismatch, the codes needed by
model_agree, the ADC load's common mode and the divider at 320 MHz at ff,
which hold.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - A 12-bit ADC at 40 MS/s with a 50 mV cal tone cannot resolve the last
       codes. One code moves H3 by 0.34 LSB, and 256 samples repeat 8 phases,
       so the power sum is flat from 52 to 58 dBc.
     - breaks hr3_cal
     - 100 mV cal tone, 14-bit bench ADC AC-coupled at 20 kHz, 41.29 MHz
       sampling (31 IF cycles in 256 samples). The model rounds as the ADC
       does and draws an IF offset per seed.
     - cal_bench cases at a conversion gain of 14 dB, each with three noise
       seeds and a 2 mV offset, must end within one code of the exhaustive
       optimum: the null half a code off on both axes (67.5 dBc at the best
       pair) and, with the trim steps scaled by 2.4 so that the best pair
       sits near 60 dBc, the harder grid; model_cal at every corner
     - yes
   * - R2
     - 1.5 us channel runs at 960 MHz take 5 to 9 CPU-minutes each, and CI
       cannot finish in 30 minutes.
     - breaks CI
     - 0.5 us pairs from the operating point, one 2.5 us run at 40 MHz for
       start-up, faults on short benches. As built, each HR3 figure takes
       its fundamental from its own pair (R13), so model_agree shares no
       fundamental run.
     - .ci/run prints its wall time and make test its CPU time; make cpu
       prints each part and each bench (R18)
     - yes
   * - R3
     - hr3_cal can pass with no mismatch drawn, because a block run through
       the plain header gives zero sigma.
     - headline row untested
     - model_cal sets MC_MM_SWITCH=1 after the header with fixed seeds,
       prints the sigmas and fails on zero. seed_cal reads the seed's own
       values from the whole netlist.
     - tests/test_model_cal.py feeds a mismatch run that drew nothing and
       must fail; model_cal prints the sigmas of the path gains, the LO
       edges and the IF offset, and its ten mismatch runs put the ngspice
       seed ahead of the header, since ngspice keeps the first seed option
       it reads
     - yes
   * - R4
     - A settle time taken against the end of a 1.5 us run can never exceed
       2 us, and the AC-coupled gm bias never shows in the IF CM.
     - start-up row cannot fail
     - channel at 40 MHz runs 2.5 us, final value is the mean of the last IF
       period, settle time is the last exit from the 10 mV band, gm bias
       nodes included. The 120 MHz runs void themselves if a node still
       drifts in the window.
     - the startup row; the planted fault gm_slow_bias (the pfet gate's
       1 pF coupling capacitor drawn 100 pF) must fail it
     - yes
   * - R5
     - The 2 fLO products on the shared virtual ground return through every
       unit's output resistance and fold to the IF (43 dBc at 40 MHz with
       6 kohm units and 40 pF).
     - model_err and hr3_seed at risk
     - C_x of 40 pF across vxp and vxn plus 10 pF a side to ground, with
       24 ohm between C_x and the op-amp's summing node to keep the loop
       stable. The model must carry the term.
     - gm_paths prints the unit impedance at 2 fLO + IF; the model carries
       the term from Z_x and the paths' output admittances; model_err at
       40 and 120 MHz
     - yes
   * - R6
     - The 45 deg quad's larger switches load lo1 and lo5 by 1.4 times, 10 to
       15 ps late at ss, and Q2 has a smaller fan-out than the other stages.
     - eats the HR3 budget
     - Every LO line padded to the 7-unit quad load, a dummy quad on lo3 and
       lo7, eight identical drivers, a dummy gate on Q2.
     - lo_skew prints the path skews at each corner, at most 14 ps
     - yes
   * - R7
     - The trim banks load the side paths only, 1.6% more loss and 0.2 to
       0.5 deg more lag at 360 MHz.
     - eats the ratio budget
     - A 7:5 copy of the bank on the 45 deg path, wired at code 32.
     - gm_paths prints gain and phase per unit against path A at fLO and
       3 fLO, within 0.5% and 0.3 deg
     - yes
   * - R8
     - cal_en acting on its rise alone loses the search on a fall, starts
       nothing when high at reset release, and 64 measurements are fewer
       than the 80 needed.
     - calibration lost
     - Level-sensitive cal_en, start at reset release when high, abort on a
       fall keeping the best codes with done low, 128-measurement bound.
     - cal_bench cases: toggled, held, pulsed, released mid-search after 1,
       5 and 12 measurements, reset mid-search and after done, cal_en high
       through reset release
     - yes
   * - R9
     - A self-biased inverter under a current header needs Vgs(n) + Vsg(p) +
       Vsd(header) from 1.62 V at ss, -40 C. pfet_01v8 alone needs 1.1 V
       there and nfet_01v8 0.72 V, so the unit sits in weak inversion.
     - breaks gain and HR3 at ss
     - No header. The nfet gates take vbn through 3.6 kohm and the RF through
       a 10 pF coupling capacitor. Each pfet gate takes the RF through 1 pF
       and its drain's DC through 200 kohm, so the stack needs only Vgs(n)
       and a saturated nfet drain.
     - gm_paths at ss; the operating-point table in the design notes
     - yes
   * - R10
     - done is not defined after cal_en falls. A sticky done reads high at the
       start of a second search, so the user stops it early.
     - calibration lost
     - done clears when cal_en falls, every rise of cal_en starts a fresh
       search, and the user waits for done low before raising cal_en again.
     - cal_bench case with two searches and no reset between them; the
       planted fault cal_done_sticky must fail cal_bench
     - yes
   * - R11
     - Each unit's pfet self-bias loop has a gain of about 45 with its drain
       pole (2 pF output capacitor) and its gate pole (200 kohm) both near
       1 MHz. A Tian probe at ss gives 29 deg of phase margin, and no bench
       looked at the loop.
     - feedback loop not shown stable
     - Each 200 kohm split into 150 and 50 kohm with 0.3 pF across the
       drain-side part, a zero near 3.5 MHz, 65 to 67 deg.
     - gm_loop prints the loop's phase margin at each corner, row gm_bias_pm
       of at least 45 deg; the planted fault gm_lead_cap must fail it
     - yes

Review of the first cut
-----------------------

The landed first cut was read as a design review, its sign-off run repeated
on a clean clone, and windows of the run's own waveforms re-measured. The
findings continue the table above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R12
     - The trim does not step cleanly at 3 fLO. AC of the array at tt,
       120 MHz: code 31 to 32 of path A steps +0.19% at fLO and -0.2% at
       3 fLO with 1.6% in quadrature, and 15 to 16 steps -0.38%. Every
       steering switch was 0.42/0.15, so a slice's RC grew with its weight,
       and the two lowest slices used narrow devices with other thresholds.
     - breaks the search and the model
     - Every slice is 2^k copies of one base cell of 1/80 of a unit with its
       own steering switches, so every bit has the same RC and threshold. In
       the drawn core each copy is a local tile, so a slice's internal wiring
       grows with its copies.
     - trim_step prints each bit's complex step at fLO, 3 fLO and 5 fLO and
       every carry at 3 fLO; rows trim_carry_min, trim_carry_max and
       trim_quad at every corner and both fLO
     - yes
   * - R13
     - An HR3 figure near 58 dBc moved by up to 3.5 dB between consecutive
       IF periods of the H3 run, and by up to 6 dB when a linear drift was
       removed. The H3 run had no drift check, and at 40 MHz it was read
       1.9 us before the fundamental.
     - every calibrated transistor figure rests on it
     - Both runs start from the operating point and carry the fundamental
       at fLO - IF and the H3 tone at 3 fLO + IF, the H3 tone with opposite
       signs. Half their difference is the H3 response and half their sum
       the fundamental, from the same windows. Both runs of a pair set the
       same step control, which each bench chooses by its floor (R14, R18).
     - channel prints hr3_window_db, the change between the last two IF
       periods, and voids a run that moves more than 0.5 dB; a pytest case
       reads a 0.2 mV H3 tone under a 1 mV ramp within 0.5 dB
     - yes
   * - R14
     - No numerical floor was known for the HR3 figure. At 58 dBc the IF
       tone is 0.2 mV on 0.26 V nodes, the size of what reltol 1e-3 accepts.
     - would decide figures between 42 and 60 dBc
     - One recorded comparison of the mended bench against reltol 1e-4, the
       floor kept 10 dB under the smallest H3 that a row judges.
     - make floor reruns the tt 120 MHz deck at reltol 1e-4 with trtol 1;
       the design notes record each bench's comparison at ss, tt and ff
     - yes
   * - R15
     - One channel figure cost 12 to 15 CPU-minutes. Device evaluation is 77%
       of it, and KLU, bypass and a larger step limit did not help.
     - breaks CI's limit on a machine of two cores
     - Runs from the operating point, 0.5 us each, two transients a figure,
       at the cheapest step control that keeps the floor (R18). At 40 MHz
       the print step was also the step limit; a 0.3 ns limit halves the
       2.5 us start-up run with its figures unchanged.
     - make cpu prints the CPU time of each part of make test and the run
       time of every bench and fault (R18); the README records them
     - yes
   * - R16
     - The model's virtual-ground term needs each path's complex output
       admittance at fLO +- IF and 3 fLO +- IF with the quad switches
       attached. About 30 fF of drain junction per half-unit is 14.5 kohm
       there against r_u of 25 kohm, so the admittance is 1.8 times its real
       part, and gm_paths measured r_u with ideal sources.
     - about 0.5 dB of model_err
     - The model takes the admittance from the extracted array with a quad
       held off on each path node and the channel's wire loads
       (benches/model_params.sp).
     - model_err at 40 and 120 MHz
     - yes

Review of the model
-------------------

The model was read against the channel on transistors once both existed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R17
     - Near the null the first model missed an H3 residual of about 0.3% of
       the fundamental: at code 32, tt, 120 MHz it gave 69.9 dBc where the
       channel reads 47.7 dBc. Its search picked codes near 32, and the
       channel read 46.1 to 48.5 dBc there for two seeds, against the
       model's 67 to 72 dBc.
     - hr3_seed met by 0.1 dB; calibration gained nothing on transistors
     - The return through the path nodes is now the charge that each node
       shares with the virtual ground at every commutation, sampled twice a
       period, with v_x up to 40 fLO. A linear copy of the channel with
       ideal switches read 47.8 dBc, which the new return predicts within
       1.1 dB. At the far codes along c90 at 120 MHz it reads up to 3 dB
       high, so model_err is on the pending list.
     - seed_cal prints the model's prediction beside the transistor figure;
       model_agree at every corner and both fLO
     - yes

Review of the calibrated channel
--------------------------------

The signed-off channel was run again as CI runs it, on a clean clone with an
empty HOME, once on eight cores and once held to two, and its netlists,
benches and model were read against that run's waveforms. The plan for the
next work was then read once more by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R18
     - The sign-off does not fit a machine of two cores. Held to two cores,
       the clean clone needed 157 minutes and 298.5 CPU-minutes, against
       CI's 120, and was still in model_agree at 120 minutes. model_agree
       held 65% of the ngspice time, started its three pairs at once inside
       one sign-off job, and ran them at trtol 1; the start-up fault reran
       the 2.5 us start-up run at three corners.
     - nothing lands on a machine of two cores
     - Each HR3 bench uses the cheapest step control whose floor lies 10 dB
       under the smallest H3 it judges: reltol 1e-3 with trtol 7 for the
       channel and model_agree, reltol 1e-4 with trtol 7 for seed_cal. A
       command bench runs one ngspice at a time, the flow takes one thread,
       and the start-up fault aims at startup_tt, the row's own copy at tt.
       Settle times were measured and stay.
     - `.ci/run` on a clean clone held to two cores by taskset; make cpu
       prints the CPU time of each part of make test and the run time of
       every bench and fault; the design notes record each floor
     - yes
   * - R19
     - make sim, the README's first command, stops on a fresh clone with
       "there is no file build/layout/druhm_gm_core_merged.spice".
     - a new user's first run fails
     - make sim builds the layout first.
     - make sim on a fresh clone prints the channel's figures
     - yes
   * - R20
     - model_err judges magnitudes only. After one rotation common to the
       three codes of a corner and fLO, the H3/H1 vectors of model_agree
       differ from the transistors' by 1.5 to 2.0 trim steps at 120 MHz and
       1.2 to 5.1 at 40 MHz. On two dies outside every row (tt, 120 MHz) the
       transistors read 56.6 and 62.4 dBc at the model's codes, where the
       model predicted 65.4 and 84.3 dBc.
     - hr3_seed holds with a margin that depends on the die
     - Partly mended. The parameter deck's LO edges now come from a run
       held to a 10 ps step, since 40 ps left them up to 3.4 ps off. The
       draws of every block, the mixer included, are the channel's, and each
       die's bit steps and path phasors agree with its channel within 3% and
       1.1 degrees. What remains is an error of about one trim step in the
       vector that the model gives at a fixed code, present on the nominal
       die too. The null on mismatch dies stays on the pending list with
       these three attempts and the table of dies.
     - seed_cal's dies; make seeds, a table of seed_cal's measurement on
       ten dies at both fLO (design notes, the null on mismatch dies)
     - no
   * - R21
     - A floor chosen for magnitudes lets in vector errors. model_agree
       judges HR3 between 30 and 45 dBc, so a floor 55 dB under the
       fundamental would do, and that is 0.75 to 1.25 trim steps.
     - a vector read from such a run passes or fails on numerical error
     - Floors are the distance between H3 vectors, in dB and in trim steps
       (make floor prints both). model_agree prints each vector with its
       step control's floor, and no vector judges anything.
     - each HR3 bench's recorded comparison in the design notes
     - yes
   * - R22
     - Even with the cheaper step control the two-core budget is tight, and a
       vector check at the null would add 40 to 55 CPU-minutes.
     - the 100-minute target, and CI's 120-minute limit
     - One CPU table from the sign-off's own run folders (make cpu). Later
       work pays for each run it adds with a saving, and long sweeps are
       make targets with recorded results.
     - make cpu after every make test; the README records the table
     - yes
   * - R23
     - An HR5 mode input would act on nothing inside the logic. If it
       changes mid-search, the next window measures the other harmonic's
       residual and the search may keep it as an improvement.
     - breaks a mode change
     - cal_hr5 is synchronised like cal_en and latched into the output
       tone_hr5 when a search starts, and the model takes its calibration
       tone from tone_hr5. A change during a search acts at the next start.
     - cal_bench cases with the mode changed mid-search in both directions,
       both modes in both orders, and tone_hr5 checked on every cycle;
       cal_reset counts tone_hr5
     - yes
   * - R24
     - A vector residual at far codes measures step scale more than the
       null. At (52, 32), tt, 120 MHz, 0.444 dB of magnitude difference is
       already one trim step, while the nominal die reads 69.75 dBc at the
       model's own codes.
     - a row that can be gamed, or that fails while the null is good
     - The null is judged where the search lands, on mismatch dies
       (row hr3_seed, and make seeds outside CI). model_agree prints the
       vector residual at its far codes after one common rotation, with its
       step control's floor, and judges nothing by it.
     - seed_cal, the table of dies, model_agree's printed residuals
     - yes
   * - R25
     - The start-up run begins at its operating point, where the 20 uA
       already holds the bias line charged.
     - figure's condition unstated
     - Start-up rows name it: bias current flowing before the ramp.
     - channel bench's start-up run
     - yes
