=============================
tobttd design review findings
=============================

The plan was reviewed before design by readers who had no part in it, working
concrete cases through it by hand. Each finding below was fixed in the plan
before any circuit was drawn; the last column names the bench or test whose
run covers it. A second review of the plan added the cases R2-1 to R2-5.

1. Findings of the first review
===============================

The table lists each failing case with its severity, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - M1's gate fed from the drain node while all current crosses Cc into
       1/gm2: the gate sees v(1 - j gm2/wCc), a bypassed cell gains 1.5 dB
       and loses 14 to 25 ps, and no ratio code removes the quadrature term.
     - blocks S21 spread, flatness
     - M1's gate (and its tap) is coupled from the next M2-source node
       through Cg >> Cgs; Cc carries only current.
     - bench ``apcell_ac``: v(g)/v(i) magnitude and phase at 3.1 and
       4.8 GHz; per-state level and delay.
   * - DR2
     - A trim on tap k over tap k-1 holds node k's pole; the +/-25 % ratio
       range moves gm1/gm2 only from 1.78 to 2.33, so every search ends on an
       end code and trimming one cell moves the next.
     - blocks NF, S21 spread
     - The state ratio r_k = |S21(2k)| / |S21(2k-2)| is searched, which
       divides out node poles, stage gains and the other cells' codes; an
       end-code result fails the trim.
     - tests ``trim_node_pole_and_cgs_tilt``, ``trim_unequalisable_cell_fails``;
       bench ``channel`` prints the final codes at every corner.
   * - DR3
     - The LNA's current gain was a DC figure: about 230 fF on Rlna puts a
       pole at 2.7 to 5 GHz, |G_i(4 GHz)| is 4 to 5 and NF about 10.5 dB.
     - blocks NF
     - Shunt-peaking coil at Rlna, Mo cascoded, |G_i(4 GHz)| >= 10 budgeted.
     - bench ``lna_ac`` (G_i and group delay at 3.1, 4 and 4.8 GHz);
       bench ``channel`` NF at ss_hot.
   * - DR4
     - Node capacitance of 340 to 490 fF on 83 ohm gives poles at 4 to
       5.5 GHz: 23 % delay slope whatever the number of nodes, 2.5 dB of
       current lost a stage.
     - blocks flatness, NF
     - Every link is an LC pi-section Cd - Llink - Cn into 1/gm2, sized for
       flat delay across the band.
     - bench ``link_ac``; bench ``channel`` gd_var_pct at every corner.
   * - DR5
     - With Ls in circuit M1's gate takes real conductance from the node
       before it, and bypass Ron differs from the coil's ESR: 1.7 to 4.5 dB
       between settings 0 and 12.
     - blocks S21 spread
     - Equal series resistance in every state; gate conductance budgeted per
       node.
     - bench ``apcell_ac`` (per-state level at 4 GHz); bench ``channel``
       s21_spread_db at tt and ff_cold.
   * - DR6
     - A switch large enough for Ron gm1 <= 0.03 puts 0.3 to 0.8 pF at M1's
       source and detunes the 24 ps section to 30 ps.
     - blocks full scale
     - L24 at M1's source, L12 toward ground, both sized at 4 GHz with the
       switch capacitance.
     - bench ``apcell_ac`` (delay steps at 4 GHz, every corner).
   * - DR7
     - The drain node's DC was the small difference of a fixed PMOS current
       and trimmed NMOS currents: at code 31 it moves 0.5 V and a device
       leaves saturation.
     - blocks every row at the end codes
     - The PMOS leg follows the same DAC word as I1 + I2; RL to a mid-rail
       reference carries only mismatch. The LNA's load follows its gain DAC.
     - benches ``cell_op`` and ``lna_op`` at ss_cold, ss_hot and ff_cold.
   * - DR8
     - With K = 4 and the pad capacitance on rref, the constant-gm loop gain
       reaches 1.5 at 0 degrees near 360 MHz: the core oscillates.
     - blocks bias stability, start-up
     - K = 8 and a dominant-pole MOS capacitor on the core's PMOS gate; a pad
       model on rref in both bias decks.
     - benches ``bias_loop`` and ``startup`` at every corner.
   * - DR9
     - Channels at settings 0, 4, 8, 12 with inputs delayed (n-1) d sin(theta)/c
       add their delays and steer to -46 degrees.
     - stretch row wrong by 18 dB
     - Channel n at setting 12 - 4(n-1).
     - Not built yet: the model's tests (listed in signoff/pending).
   * - DR10
     - M1's Cgs with Ls tilts the state ratio by +0.34 to +0.62 dB across the
       band at the ideal ratio, so a search for 0 dB tilt ends on an end code.
     - blocks every trimmed row
     - The trim aims r_k at the six cells' mean at the same corner, which
       carries the Cgs tilt, not at 0 dB; the bypass arms' resistors set
       the state levels equal at 4 GHz.
     - bench ``apcell_ac`` (r at codes 0, 16, 31); test
       ``trim_node_pole_and_cgs_tilt``.
   * - DR11
     - Cc of 1.5 pF in series with 2 to 2.5 nH resonates at 2.6 to 2.9 GHz;
       each link then loses 1.2 to 1.5 dB at 4 GHz.
     - blocks NF
     - Each link is sized with Cc in it; RL's loss is counted per link.
     - bench ``link_ac`` (loss at 4 GHz, delay variation).
   * - DR12
     - A fixed 1 to 2 ohm bypass exceeds the coils' ESR, and holding Ron
       over corners needs a switch that detunes L24.
     - blocks S21 spread
     - Three equal switches, one on in each state, so Ron is alike in every
       state at every corner; a metal resistor per arm sets the levels.
     - bench ``apcell_ac`` at ss_cold and ff_cold; bench ``channel``.
   * - DR13
     - M2's noise reaches the output about twice over and M3's enters like
       signal; the budget left both out.
     - blocks NF
     - M2 weighted by |a|^2, M3 by 1 and degenerated; |G_i(4 GHz)| >= 10.
     - bench ``channel`` at ss_hot: NF and the largest device contributions
       in its log.

2. Cases of the second review
=============================

The second review's cases, each with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Capacitance-only extraction leaves out the wire resistance of the
       switch and coil arms; 0.6 ohm of difference is 1.5 dB of spread.
     - blocks S21 spread on silicon
     - The three switch arms of a cell are drawn alike, and the layout script
       prints each arm's squares of metal and vias (0.7 squares of metal2
       apart out of 1133); s1, s2, dout and sum climb to their tracks on wide
       stubs over via arrays. The extraction stays capacitance-only: the
       wire resistance is held equal by drawing, not simulated.
     - ``make layout`` prints the arms' book; rows ``cell_step24`` and
       ``term_gain`` in signoff/core.toml on the extracted leaves.
   * - R2-2
     - A trim on the tilt of r_k barely senses the gm ratio (0.05 dB for
       10 %), so six cells can leave the LNA's gain range.
     - blocks trim at corners
     - The search aims each cell's r_k at both band edges at the mean of the six cells' r_k at the
       same corner, taking the nearest code with no acceptance window: the cells' differences are
       trimmed, and the common shift that a corner gives all cells alike is left to the gain step, whose
       code now spans 12.5 to 13.3 dB by current steering. A ratio between taps was rejected: it carries
       the next node's 1/gm2 and passes one cell's error to its neighbours.
     - tests ``trim_known_gains_both_orders``, ``trim_common_corner_shift_left_to_gain``; bench
       ``channel`` trim codes and gain code at every corner.
   * - R2-3
     - Trim words registered on load would hold the reset word, not the pins.
     - blocks every row in use
     - The control block tobttd_ctrl latches only code and tap; the trim words
       run from the pins straight to the DACs.
     - bench ``logic`` (row ``logic_bench``): the DAC words equal the pins during
       and after reset without load, on the RTL and on the gates.
   * - R2-4
     - The bias loop can oscillate with a real external rref capacitance well
       above the 2 pF of the pad model.
     - blocks bias stability on a board
     - The datasheet states a maximum external capacitance on rref, and the
       loop deck sweeps up to it.
     - bench ``bias_loop`` (several capacitances, every corner).
   * - R2-5
     - ngspice holds the source resistor at the simulation temperature, so
       the hot corner's NF reads low.
     - blocks NF at ss_hot
     - The NF measurement scales the source's noise to 290 K.
     - test ``nf_attenuator_at_85c``; bench ``channel``.

3. Review of the first cut and of revision 2
============================================

The first transistor-level cut and the revision that answers it were reviewed
in the same way. The table lists each case with the fix made and the run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - A 6 mS delay tap read the last node, so the tap, the summing load and
       the follower made 57 to 61 % of the output noise.
     - blocks NF
     - Tap 6 is the terminator's M1-sized transconductor (M1's size and bias,
       cascoded and switched into sum).
     - bench ``channel``: noise shares of the LNA, the cells and the output
       stage as figures, tested in ``tests/noise_share_test.tcl``; row
       ``dr14_output_noise_share`` at every corner.
   * - DR15
     - The common gm ratio drifted to 1.87 at ss_cold, spreading S21 by
       2.27 dB and costing the cold chain about 7 dB.
     - blocks S21 spread, NF
     - M2 runs at M1's current density with its body on its source; M1's
       replica is eight of M1's fingers (the kit's corner shift of Vth
       follows a device's total width); the ib mirrors and the replica feed
       are long devices.
     - row ``dr15_common_ratio`` (bench ``apcell_ac``) at every corner;
       tests ``trim_common_ratio_error_beyond_bound_fails`` and
       ``trim_common_corner_shift_left_to_gain``; bench ``channel`` S21
       spread at every corner.
   * - DR16
     - The schematic corners carry no mismatch, so the ratio search never
       acted on a channel.
     - hides a trim fault
     - Five fixed-seed mismatch samples of the trimmed channel at tt.
     - rows ``dr16_trimmed_spread_mismatch`` and ``dr16_trimmed_line_mismatch``
       (bench ``channel``, 5 samples); trim words printed per sample.
   * - DR17
     - The cells' drain servo and the LNA's level loop had no stability bench.
     - unshown stability
     - Each loop is broken at a pin pair that the channel joins by a wire.
     - benches ``servo_loop`` and ``lna_loop`` (Middlebrook); rows
       ``dr17_servo_phase_margin``, ``dr17_servo_gain_margin``,
       ``dr17_lna_loop_phase_margin``, ``dr17_lna_loop_gain_margin`` at every
       corner; tests of the margin measurement in ``tests/loop_test.tcl``.
   * - DR18
     - The bias block held a 0 V probe source, an ideal element in the IP.
     - blocks LVS of the bias block
     - The core loop is broken at the bias pins ``core`` and ``core_in``,
       which the channel joins by a wire; the probe lives in the bench.
     - bench ``bias_loop`` (row ``bias_loop_stability``) at every corner.
   * - DR19
     - At a working level the rectified baseband tail moved the pulse's
       energy centroid by tens of picoseconds.
     - degrades pulse agreement
     - The arrival is taken from the output filtered to the band.
     - test ``arrival_ignores_baseband_tail`` and the other band-arrival
       cases; row ``dr19_pulse_working_level`` (bench ``pulse_level``) at tt,
       10 dB below the input P1dB that the bench measures.
   * - DR20
     - A node budget met by M1 alone needs an fT above 77 GHz.
     - degrades NF through the links
     - The node is tallied device by device; Cg is smaller (k = 0.90), which
       takes M1's share of node i down with it.
     - bench ``apcell_ac`` prints node_m1_ff, node_m2_ff and node_m3_ff, and
       the wiring comes from the cell's extraction; row ``dr11_link_loss``
       (bench ``link_ac``), pending.
   * - DR21
     - An M1-sized tap 6 draws 2.5 mA through RLsum, which would leave the
       DC-coupled follower's sink in triode at ss_cold.
     - degrades S21 and NF at ss_cold
     - The follower is AC-coupled from sum, its gate resting at vdd.
     - row ``dr21_sum_headroom`` (bench ``sum_op``, tap 6 and tap 0 selected)
       at every corner.
   * - DR22
     - A trim aimed at 0 dB of r_k would drag every cell off the all-pass
       point.
     - blocks full scale and every trimmed row at ss_cold
     - The trim keeps the six cells' mean as the target and fails beyond
       four codes of nominal or when the mean r_k exceeds 1.5 dB / 6.
     - tests ``trim_word_beyond_window_fails_both_orders``,
       ``trim_one_cell_off_among_five``,
       ``trim_common_ratio_error_beyond_bound_fails``; row ``dr22_state_ratio``.
   * - DR23
     - A cascoded PMOS leg on d_k needs the servo's reference at the centre
       of a window that a fixed 0.63 vdd misses.
     - degrades NF through the links
     - Tried and withdrawn: the cascoded leg left Pleg1 in triode at ss_hot
       and detuned the link (doc/failures.md); the bare legs remain.
     - row ``dr7_cell_headroom`` (bench ``cell_op``) at every corner.
   * - DR24
     - Cells scaled down with tap 6 scaled alike leave the output stage's
       share unchanged, and node 7 then differs from the other nodes.
     - degrades the NF fallback
     - Tap 6 keeps M1's size; the cells are not scaled yet.
     - bench ``link_ac``; signoff/pending (NF).
   * - DR25
     - Drawn fingers: state 24 sees half of Ron's corner swing, so slow
       corners lift it; trim bound missed.
     - blocks S21 spread, trim
     - Switches of 132 fingers.
     - row ``trim_mean_ratio``; ``make crossed`` at ss, 1.98 V, 85 C.
