Design review
=============

The plan of the library and its tool was checked for faults before design
work began, and this table keeps what was found. Each row gives the failing
case, how serious it is, the fix or the reason for none, and the test or run
that covers it. Rows R1 to R11 come from the first review of the plan, and
rows R12 to R15 from a review of its cost plan (simulation cost, the loop's
yield and the study's reproduction). Rows S1 to S6 come from a second review,
and each says whether a short simulation bore the case out. Rows L1 to L3
are faults found later in the built library. Where the covering part is not
built yet, the row names the entry of ``signoff/pending`` that stands for it,
either a sign-off row (``itsy:spec:ROW``) or one of the project's own rows
(``itsy-project:NAME``).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - capture_de placed D at EPTSPC_X1's Liberty setup and hold counted from
       CLK. Those constraints refer to the falling edge of P, which comes
       about 150 ps after CLK at the typical corner, so a correct latch
       missed every bit and a short delay chain could not turn a pass into a
       fail.
     - serious
     - The bench first finds P's falling edge at the farthest latch with D
       steady, then places D at the Liberty setup and hold around that edge.
       Flop-level figures against CLK come from the bank bench.
     - ``itsy:spec:capture_de`` at every corner (the capture_de bench in
       benches/README.md), and the chain_short fault of signoff/itsy.toml
       failing it
   * - R2
     - Two inverting TSPC stages and an inverting output stage give Q = !D,
       while the Liberty function and the Verilog say Q = D, so the logic
       check would fail on its first vector.
     - serious
     - EPTSPC has an input inverter. DETSPC is built with the same polarity.
     - signoff logic of EPTSPC_X1, EPTSPC4_X1 (every bit, from its four
       latch groups) and DETSPC_X1
   * - R3
     - Dividing setup and hold by the kit's values, which are negative or
       close to zero (hold is -56 ps at the typical corner), made the score
       drop by about 0.04 per ps of pulse width, so the loop would widen the
       pulse without end.
     - serious
     - The score uses the data-to-output delay and the aperture (setup plus
       hold over the kit's clk-to-Q), with energy and area per bit. Every
       divisor is positive, and the pulse width cancels out of the timing
       terms.
     - pytest of the score on two candidates that differ only in pulse width,
       in both orders, and one score against a hand calculation
       (``itsy-project:size.loop``)
   * - R4
     - The Monte Carlo study and the score needed each sample's pulse width
       and hold window, the flop-level hold and the energy per bit, and no
       bench printed them.
     - moderate
     - capture_de prints pw_ps, the Monte Carlo deck searches each sample's
       hold, and the bank bench prints clk_to_q_ps, d_to_q_ps, setup_ps,
       hold_ps and energy_fj.
     - the bank bench on sg13g2_dfrbp_1 against the kit's Liberty at one
       point, and energy_fj against a CV\ :sup:`2` estimate
       (``itsy-project:benches.bank``, ``itsy-project:mc.study``)
   * - R5
     - The block had BUF_X2 and INV_X4 in the pulse net, while every bench
       drove the latches straight from PGEN_DE. With kit cells standing in at
       the slow corner, one sg13g2_buf_2 turned a 107 ps pulse into a 0.25 V
       blip.
     - serious
     - PGEN_DE drives its latches through its own driver, and no cell is
       placed in a pulse net. Benches use the block's pulse path, extracted
       from the routed bank, and judge the pulse at the latch with the
       largest Elmore delay.
     - ``itsy:spec:capture_de`` and ``itsy:spec:pgen_de_pulses``, which drive
       32 EPTSPC_X1 straight from PGEN_DE over the routed pulse net of
       build/block/regbank32.spef, and their ``signoff sim`` runs at the
       three corners that results/regbank32.md names.
       test_32_latches_pass_and_one_short_fails,
       test_other_pins_on_the_pulse_net_fail and
       test_farthest_latch_has_the_largest_elmore_delay_in_both_orders in
       tests/test_parasitics.py.
       test_bank_pulse_net_holds_only_the_generator_and_latch_enables,
       test_buffer_in_the_pulse_net_fails and
       test_routed_pulse_net_joins_the_generator_and_32_latches in
       tests/test_block.py, and ``itsy pulse-nets`` and
       ``itsy pulse-parasitics`` in ``make block``. The parasitics have one
       RC corner (``itsy-project:bench.pulse_net_rc_corner``)
   * - R6
     - The 0.36 um rails are wider than the 0.30 um at which M1.e applies, so
       Metal1 running over 1.0 um beside a rail needs 0.22 um of space and
       not the 0.18 um of M1.b. A route at 0.18 um along VSS fails DRC.
     - serious
     - M1.e and its width and run thresholds are rows of the rule table, and
       rail clearance is computed from them.
     - signoff drc of INV_X1 and TAP, and
       test_wide_metal_space_and_its_thresholds_are_rows in
       tests/test_rules.py, and signoff routed, the DRC of the routed bank.
       DRC of the later cells waits for them.
   * - R7
     - pSD pulled back from the cell sides leaves a 0.17 um neck, under the
       0.31 um of pSD.a, where stacked rows start one site apart. A staggered
       TAP puts its ptap pSD across the VSS rail from another row's NMOS.
     - serious
     - pSD covers the full width of logic and FILL cells. TAP's implant shapes
       keep the rule-table spacings from all four of its edges. In the routed
       bank tapcell also put a TAP of the bottom row, whose taps it does not
       stagger, one TAP width beside a TAP of the next row across VDD, where
       the pSD bands of their neighbours met at a corner (pSD.a, pSD.b). The
       bank's rows start flipped, so that its top and bottom rows meet their
       neighbours across VSS.
     - signoff abutment of INV_X1 and TAP, and
       ``signoff run signoff/itsy.toml --only routed``, the DRC of the routed
       bank. ``itsy junctions`` fails the bank's flow unless the placement
       has a TAP beside and above logic and pSD sides one site apart, or if
       two TAPs meet at a corner across pSD
       (test_tap_beside_logic_is_counted_only_when_abutting,
       test_tap_above_logic_needs_overlap_in_the_next_row,
       test_sides_one_site_apart_only_across_the_psd_halves,
       test_taps_meeting_at_a_corner_across_psd_are_counted and
       test_junctions_command_fails_without_a_tap_beside_logic in
       tests/test_block.py)
   * - R8
     - Retention was run only at tt and ss, where it cannot fail. At mos_ff,
       1.32 V and 125 C, off currents of about 2 nA (NMOS) and 5 nA (PMOS)
       pull a 1.5 fF node by about 330 mV in 100 ns.
     - moderate
     - The fast corner is in sign-off from the start, and retention runs at
       25 and 125 C at every corner.
     - ``itsy:spec:retention`` (the retention bench), which runs
       fast_1p32V_m40C at 125 C
   * - R9
     - CI required every one of seeds 1 to 20 to pass. A design with exactly 5
       failures in 200 has one among the first 20 with probability 0.41 and
       would fail CI for good, and one with 10 failures would pass with
       probability 0.34.
     - serious
     - The 195-of-200 gate is judged on the committed 200-sample run only. CI
       reruns seeds 1 to 20 and requires their pass or fail and pulse width
       to reproduce. signoff's 20-sample row needs a mean of 0.95.
     - pytest of the gate with one planted failing sample on each side of
       195, and the CI reproduction step (``itsy-project:mc.gate``,
       ``itsy:spec:capture_de_mismatch``)
   * - R10
     - 7 by 7 constraint tables, 11-step bisections and one process per cell
       came to about 178 CPU minutes for two corners, 65 of them for
       EPTSPC4_X1 on one core, against a stage of 10 to 15 minutes.
     - serious
     - 4 by 4 constraint tables, bisection started from the neighbouring
       point, a 5 ps bound on the time step, one job per table and one
       characterised bit of EPTSPC4_X1. The budget is revisited once the
       sign-off stage is measured.
     - the wall and CPU time of every stage and the core count that .ci/run
       prints at the end of every run
   * - R11
     - The late-data case needs P to fall at least 150 ps after CLK at every
       corner, but a pulse sized for capture falls about 126 ps after CLK at
       the fast corner, so late150_errors is not zero there.
     - moderate
     - None. The case is one of the paper's figures, so it is a stretch row
       printed at every corner and never a pass mark. Widening the pulse for
       it would grow the hold against CLK by the same amount.
     - stretch row late_data once the stress bench exists
       (``itsy-project:benches.stress``), and the paper comparison
       (``itsy-project:results.paper``)
   * - R12
     - The capture benches may put a reduced load in place of the 31 further
       latches. A bank energy at activity 1 taken on that load leaves out 31
       of 32 latches' own data energy, while the kit's bank runs as full
       cells, so the ratio to the kit favours us, and a CV\ :sup:`2` check of
       the P net cannot see it.
     - serious
     - The reduced load serves the timing of P only. Every energy figure comes
       from a run with all 32 latches as full cells, and the activity-1 hand
       check adds 32 times one latch's own energy.
     - test_reduced_load_gives_the_pulse_of_the_full_bank in
       tests/test_bench_sim.py (each fall of P at the far latch within 1 ps
       and each width within 1 % at every corner); no bench prints an energy
       yet, and the bank bench's energy tests wait for
       ``itsy-project:benches.bank``
   * - R13
     - The loop's feasibility was capture in 20 fixed mismatch samples. An
       optimiser settles where the worst of them only just passes, and such a
       design fails about one fresh sample in 21 (some 9 in 200, meeting 195
       of 200 with probability about 0.09). Candidates have no Liberty, so D
       at the Liberty setup and hold is undefined in the loop.
     - serious
     - D is placed at the candidate's own flop-level setup and hold from the
       bank bench. Each tuning sample gives a margin in ps, and a candidate is
       feasible only when the mean margin less three standard deviations is
       positive.
     - ``itsy-project:size.loop``, ``itsy-project:mc.study``
   * - R14
     - A budget of one CPU minute per candidate and three for its 20 samples
       could not be met even at the capture benches' 15 s target, since one
       capture check is two 16-edge runs and the samples alone need 600 s.
     - serious
     - Each candidate's CPU time is printed and the size of a search follows
       from it. The target is five CPU minutes a candidate with its samples,
       which run only for a candidate that captures at every corner. The
       loop's capture check uses few edges, and the 16-edge benches stay for
       sign-off.
     - ``itsy-project:size.loop``. Every ngspice process now reports its CPU
       time (``itsy char`` per cell and corner, each bench on a ``#`` line,
       ``make bench-cost``), and CI prints the wall and CPU time of each stage
   * - R15
     - CI's reproduction of the study compared only pass or fail and the pulse
       width of samples 1 to 20. A weaker storage stage leaves both as they
       were, so a committed 197 of 200 could stand for a design that no
       longer meets it.
     - serious
     - Each sample's lowest Q margin is compared too, and the study's results
       file carries a checksum of the netlists, bench, constraints and
       models. Any difference fails the gate until the study is run again
       (S6).
     - ``itsy-project:mc.gate``, ``itsy-project:review.yield_checksum``
   * - S1
     - A retention bench that keeps D at the stored value hides the latch's
       weakest state. In EPTSPC_X1 at the fast corner and 125 C, a D change
       after capture leaves the first-stage node floating too.

       Shown on DETSPC_X1 rather than EPTSPC_X1. With CLK held high, a stored
       1 and D switched to 0 after the capture, xr floats once MNR1 turns off
       and the leakage of MNR2 pulls yr down. At fast_1p32V_m40C and 125 C Q
       held for 64.4 ns on the schematic and 107.4 ns on the extracted layout,
       against the 100 ns of the retention row. EPTSPC_X1 held a stored 1
       with D switched 1 ns after the capture for 171.2 ns, and every case
       with D held lasted the whole 200 ns window.
     - moderate
     - The retention bench holds each stored 0 and 1 twice, once with D at
       the stored value and once with D switched to the other value at the
       cell's Liberty hold after the last capture, read from the corner's
       Liberty, at every corner at 25 and 125 C. hold_ns is the least of the
       cases. DETSPC_X1 has a keeper on yr (a PMOS of 0.32 by 0.2 um gated by
       dyn).
     - ``itsy:spec:retention``. In the signoff run on the extracted cells the
       least case is EPTSPC_X1 with a stored 1 and D switched at its hold
       (-9.3 ps) at fast_1p32V_m40C and 125 C, 140.2 ns. DETSPC_X1's least is
       199.1 ns (CLK held low, stored 0, D switched at 120.3 ps), and every
       other case holds through the 200 ns window
   * - S2
     - Energy from an ideal CLK source over whole cycles leaves out most of
       the CLK pin's own load, because the source takes the charge back on
       the falling edge. A cell with a heavy CLK pin per bit, such as the
       kit's flop, then looks cheaper than it is.

       Held. On sg13g2_dfrbp_1 at the typical corner the ideal source gives
       1.57 fJ per cycle, while sg13g2_buf_2 on its own supply, less the
       unloaded buffer, draws 5.85 fJ. CV\ :sup:`2` is 4.03 fJ with the
       Liberty pin capacitance of 2.80 fF and 5.40 fJ with the 3.75 fF that
       the pin takes on a rising edge in the same run. The missing 4.28 fJ is
       17 % of the 25.7 fJ that the flop and its clock pin draw per cycle
       with D held (clock_energy.sp).
     - moderate
     - Every cell, the kit's included, is clocked through sg13g2_buf_2 on its
       own supply, and its clock energy is that supply's energy less the
       unloaded buffer's. On a linear 2.8 fF load this gives 4.52 fJ against
       4.03 fJ for CV\ :sup:`2`, while the ideal source gives 0.02 fJ. The
       12 % excess is the buffer's short-circuit current on a slower edge,
       which a real clock driver also pays.
     - tests/cases/review/clock_energy.sp,
       ``itsy-project:review.clock_energy_buffer``,
       ``itsy-project:benches.bank``
   * - S3
     - A constraint point that passes whenever Q reaches 90 % inside a fixed
       window lets a late Q through, so the Liberty setup lands where
       clk-to-Q is far above nominal.

       Held on sg13g2_dfrbp_1 as a stand-in. At the typical corner clk-to-Q
       is 197.1 ps with D 300 ps early. The last capturing setup at 1 ps
       steps is 94 ps, where clk-to-Q is 411.2 ps (2.09 times) and Q reaches
       90 % 438.4 ps after CLK, so any window over 440 ps passes it. A 10 %
       limit on the delay puts setup between 115 and 120 ps. At the slow
       corner the two rules give 161 ps (clk-to-Q 654.7 ps against 308.0 ps)
       and 200 to 205 ps (setup_pushout.sp, setup_pushout_slow.sp).
     - serious
     - A constraint point passes only if Q ends correct and its delay is at
       most 10 % above the delay with D early at the same slews, load and
       corner.
     - tests/cases/review/setup_pushout.sp, and
       test_a_constraint_point_passes_up_to_ten_percent_of_push_out in
       tests/test_clocked.py for the rule that every setup, hold and pulse
       width search of itsy char applies
   * - S4
     - If ``reset`` draws new mismatch, one Monte Carlo sample (P measured in
       the first run, D timing searched after alterparam and reset) mixes
       several circuits.

       Wrong for a deck with ``.option seed`` in its netlist, held for one
       without. With ``.option seed=7`` on mos_tt_mismatch, five sg13g2_inv_1
       give 119.135 ps and one NMOS (0.3 by 0.13 um, 0.5 V on the gate) 1.68172
       uA in all six runs of one process, through reset, alterparam with
       reset, and setseed 7 or 8 before reset, and again in a second process.
       Seed 8 gives 122.503 ps and 2.13763 uA, and mos_tt gives 121.249 ps
       and 1.28403 uA. Without the option every reset draws a new sample and
       the first draw differs between processes, while setseed 7 before reset
       gives 119.135 ps again (mc_seed_reset.sp, mc_seed_unset.sp).
     - moderate
     - Each sample's deck carries ``.option seed=N`` in its netlist and calls
       no setseed, because ngspice applies the netlist's seed again at every
       reset and that overrides setseed. A test runs one sample twice with a
       reset between and requires the same pulse width, and a different one
       from another seed.
     - tests/cases/review/mc_seed_reset.sp, and
       test_one_seed_gives_one_pulse_width_and_another_seed_another in
       tests/test_mismatch.py. On PGEN_DE's schematic with 100 fF on P at
       slow_1p08V_125C, seed 1001 gave 370.408 ps in two runs of one process
       with a reset between and again in a second process, seed 1002 gave
       357.242 ps and the nominal models 370.620 ps. The study's own decks
       wait for ``itsy-project:mc.study``
   * - S5
     - Neither the pulse width nor the D timing keeps a margin for mismatch.
       The loop settles on the narrowest pulse that captures without
       mismatch, and capture_de places D at the nominal Liberty setup and
       hold, so about half of the samples can fail at the binding corner.

       Held on sg13g2_dfrbp_1 as a stand-in. At mos_ss, 1.08 V and 125 C its
       last capturing setup is 161 ps. In seeds 1 to 20 of mos_ss_mismatch it
       spreads from 153 to 171 ps (mean 161.2 ps, sigma 5.1 ps), and 9 of the
       20 samples miss the bit with D at 161 ps (setup_spread.sp). S3's 10 %
       rule moves this cell's setup to 200 to 205 ps, but nothing gives the
       pulse width a margin.
     - serious
     - No pad is added to the Liberty setup and hold, so any margin comes
       from S3's pass criterion. ``itsy mismatch`` clocks EPTSPC_X1 with an
       ideal P at the slow corner, D at exactly its Liberty setup and hold
       and both slews at 0.1 ns, in 20 mismatch samples with seeds 1001 to
       1020 and once on the nominal models, and counts the samples that take
       every bit. The seeds lie outside 1 to 200 so that the yield gate stays
       an independent check. A sizing candidate must also capture in those
       samples.
     - results/eptspc_x1_mismatch.md, made again by
       test_the_committed_report_is_the_checks_own in tests/test_mismatch.py.
       18 of the 20 samples take every bit. Seeds 1005 and 1017 miss every 0,
       which D holds for 166 ps (setup 209 ps for a falling D, hold -43 ps
       for a rising one), and in a probe both took every bit with 5 ps more
       setup. ``itsy-project:review.mismatch_margin``,
       ``itsy-project:size.loop``, ``itsy:spec:capture_de_mismatch``
   * - S6
     - The yield gate can pass on 200-sample results made from an older
       latch, because a change that leaves the pulse width alone can leave
       seeds 1 to 20 reproducing exactly.

       Not run, because the study and the gate are not built. It follows from
       the plan, since CI compares only pass or fail and pulse width.
     - serious
     - The results file records a SHA-256 checksum of the extracted netlists,
       the bench deck, the Liberty constraints it uses and the model files,
       and the gate fails, naming the file, when a rebuild gives another sum.
       Netlists are summed in a normalised form (sorted devices, rounded
       values) so that the same layout always gives the same sum.
     - ``itsy-project:review.yield_checksum``, ``itsy-project:mc.gate``
   * - L1
     - PGEN_DE's one non_unate CLK to P arc gave P's rise after a rising
       CLK edge the falling edge's delay, 19 to 23 % late, so hold checks
       were optimistic.
     - serious
     - An arc of each sense, from its own edge.
     - tests/test_pgen_arcs.py, three corners
   * - L2
     - Under iverilog -g2012, a CLK set by a declaration initialiser made no
       event, so the generator models dropped the first edge and regbank32
       lost its first 32 captures.
     - minor
     - The models sample CLK at time zero.
     - tests/test_first_edge.py
   * - L3
     - With all 32 bits of regbank32 switching together at their Liberty
       setup and hold, the bank lost captures of 0 at every corner;
       capture_de switches one bit.
     - serious
     - None yet.
     - ``itsy-project:bench.simultaneous_data``

Rows of the last cells
----------------------

PGEN_SE and EPTSPC4_X1 are held by the same kinds of run as the central
cells. The locked rows capture_se and pgen_se_pulses are met by the
capture_se and pgen_se benches on the bank's routed pulse net, with PGEN_SE
in the place of PGEN_DE (benches/README.md). The four-bit capture is the
row capture4_de of signoff/itsy.toml: PGEN_DE drives the same net with an
EPTSPC4_X1 at its farthest pin, and every bit takes its own pattern with D
at its Liberty setup and hold, so that neighbouring bits switch against
each other. The retention row covers the eight EPTSPC4_X1 cases of the
retention bench.

Runs behind S2 to S5
--------------------

The decks are in tests/cases/review and use the kit's own netlists and models
in place. Each was run with ngspice 45 in batch mode from a folder whose
start-up file sets ``num_threads=1`` and ``ng_nomodcheck`` and loads every
OSDI file of the kit, with ``SPICE_USERINIT_DIR`` pointing at that folder::

    SPICE_USERINIT_DIR=$PWD ngspice -b tests/cases/review/clock_energy.sp

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Deck
     - Circuit and conditions
     - Other samples
   * - clock_energy.sp
     - sg13g2_dfrbp_1, sg13g2_inv_1 and a 2.8 fF capacitor, each clocked by
       an ideal source and by sg13g2_buf_2 on its own supply, 1 GHz with
       40 ps edges, eight cycles after two to settle, mos_tt, 1.2 V, 25 C
     - none
   * - mc_seed_reset.sp, mc_seed_unset.sp
     - five sg13g2_inv_1 with 2 fF and one NMOS, six runs in one process
       with reset, alterparam and setseed, mos_tt_mismatch, 1.2 V
     - seed 8 by ``sed 's/^\.option seed=7/.option seed=8/'``, mos_tt by
       ``sed 's/mos_tt_mismatch/mos_tt/'``
   * - setup_pushout.sp, setup_pushout_slow.sp
     - sg13g2_dfrbp_1 with 5 fF on Q, D rising a given time before CLK,
       40 ps edges, mos_tt at 1.2 V and 25 C, and mos_ss at 1.08 V and 125 C
     - none
   * - setup_spread.sp
     - the same flop at mos_ss_mismatch, 1.08 V, 125 C, with the last
       capturing setup found by bisection to 1 ps
     - seed N by ``sed 's/^\.option seed=1$/.option seed=N/'`` for N from 1
       to 20, no mismatch by ``sed 's/ mos_ss_mismatch$/ mos_ss/'``
