# Design failures

Each entry names what failed, its cause and the fix.

## LNA, tap, summing load and buffer

- **Gain DAC weights.** A DAC built from multi-finger slices (w = 5.12 um, nf = 8) stopped ngspice with
  negative mobility in one model bin, and slices of w = 4, nf = 4 and w = 5, nf = 5 carried less current than
  w = 2, nf = 2: the kit bins on the drawn width, so a multi-finger device is not its finger count times one
  finger. Fix: every ratioed device (DAC units, Mo and its replica, the PMOS load leg and its replica) is
  copies of one finger.
- **LNA output transconductor in triode.** With a 6 k cascode-bias resistor the cascode gate sat at 1.07 V
  and Mo had 0.17 V across it (Vdsat 0.13 V): its drain conductance loaded the cascode and its gain was lost.
  Fix: 13 k (cascode gate 1.35 V), Mo's margin 0.17 V at tt, 0.13 V at ss_hot.
- **LNA gain range.** With a base of 8 DAC units the code moved the current 2.9 times but the gain only
  2.1 to 2.3 dB: Mo's gm rises as about the square root of its current and Mo left saturation at code 15.
  Fix: a base of 4 units and the cascode bias above; 4.2 to 6.1 dB over the corners, short of 6 dB at tt.
- **Bias noise at the LNA output.** The reference diode and DAC mirrors reached out through the PMOS load
  leg's gate: 8 % of the output noise at 4 GHz. Fix: an 11 k / 1.9 pF filter on that gate; they are now
  below 0.01 %.
- **LNA current gain (fixed in the second pass below).** |G_i(4 GHz)| into cell 1 is 3.6 to 5.4 (11.1 to 14.6 dB) against 10. The Rlna node carries
  225 fF (Mo's Cgg is most of it), so even with the peaking coil its impedance at 4 GHz is at most about
  200 ohm, and Mo's 30 mS gives about 5 before the coupling, cascode and link losses (0.94, 0.98, 0.85). No
  fix within one transconductor at this current; the noise figure, 5.0 to 7.2 dB for a 290 K source, misses 4.5 dB with it
  (Min alone contributes F - 1 = 1.3).
- **Tap input capacitance, open.** 32 fF on the gate node against 25 fF, with gm_t 3.7 mS against 6 mS. At
  0.6 mA the transconductor's fT is about 30 GHz, so 6 mS needs at least 32 fF of gate whatever the coupling
  ratio; 25 fF and 6 mS together need about 1.2 mA.

## All-pass cell and terminator

- **Bypass switch against coil ESR.** A bypass arm of one switch plus a fixed resistor equal to the coil's ESR
  (1.0 and 0.5 ohm) cannot be built within 0.3 pF of switch: nfet_01v8 at L = 0.15 um and 1.8 V of gate
  measures Ron x W = 760 ohm um and 0.68 fF/um off, 0.52 ohm pF, so 0.3 pF gives 1.7 ohm. With two such
  switches in series the bypassed state carried 3 to 7 ohm more than the others (0.7 to 1 dB between states).
  Fix: three equal switches, one on in each state (s1 to vss for 0 ps, s1 to s2 for 12 ps, s2 to vss for
  24 ps), so Ron is common to every state and cancels at every corner, and a metal resistor per arm sets the
  levels (1.2 ohm in the 0 ps arm, 0.48 ohm in the 12 ps arm). Spread 0.06 dB at tt, 0.12 to 0.18 dB at the
  other corners.
- **M2 output conductance through M1.** dout showed 3 mS of conductance at 4 GHz. M2's gds carried dout's
  voltage onto the input node, Cg passed it to M1's gate and M1 returned it at gm1, about three times gds2.
  Fix: M2 is cascoded; dout's conductance fell to about 1.7 mS (RL and the PMOS leg remain).
- **dout level off by 0.4 V.** Scratch runs without `set ngbehavior=hsa` (which the sign-off sets) put dout at
  0.81 V while the sign-off run found 1.42 V: the one-finger M1 replica carries 6 % more current density
  than the 56-finger M1 under the sign-off's settings, and 0.3 mA of surplus lands on RL. Fix: scratch runs
  use the sign-off's start-up settings, and the PMOS legs are narrowed by the measured replica offsets
  (6 % and 11 %); dout sits at 1.04 to 1.38 V over the corners and codes.
- **Poly resistor values.** res_high_po carries about 960 ohm of end resistance at w = 0.35 um, and its
  `mult` did not divide the value (80 ohm came out near 240 ohm). Fix: lengths from a fit of R against l per
  width, and low values as parallel strips drawn as separate devices.
- **Stage loss and node capacitance, open.** A bypassed cell with its link loses 3.7 dB at 4 GHz at tt
  (4.5 dB at ss_hot). The input node carries about 400 fF (M1's Cgg through Cg is half of it, M2, M3 and
  Cc's bottom plate the rest) and dout about 330 fF (PMOS leg, cascode drains), against 250 fF and
  150-200 fF in the link budget; the pi section on 80 ohm then cuts off near 5 GHz. No explicit Cd is
  fitted. Levers not yet tried: a cascoded PMOS leg of short length, higher M1 current density, a smaller
  M3 with more headroom.

## Bias and delay decode

- **gm against RREF drifted with temperature.** A strongly inverted core (unit W/L = 4, L = 2 um) held
  gm*RREF only to +/-7 % over the corners, hot low and cold high. The beta multiplier's gm*RREF is flat in
  strong inversion (2(1 - 1/sqrt 8) = 1.29) and in weak inversion (ln 8 = 2.08), but the inversion level of
  a constant-gm core rises with temperature, so a core between the two moves along the slope. Fix: units of
  W/L = 16 (32/2) in moderate inversion, M2's body on its source: gm*RREF = 1.73, +/-2.8 % over the corners
  (the rest is supply, 1.2 % from 1.62 to 1.98 V through M2's and M3's drain voltages). An L = 0.15 um
  device biased from an output still moves +/-5.3 %.
- **Start-up too weak at ss_cold.** A diode from the PMOS gate g to the NMOS gate n (first a PMOS, then an
  NMOS with its body on vss) kicks only while v(g) - v(n) exceeds its threshold, which must lie between
  0.54 V (in operation at ff_cold) and about 1.1 V (the zero state at 1.62 V): at ss_cold, with body effect,
  it sat at the top of that window and gave nanoamps. The core took 9.6 us to settle after a 1 us ramp and
  had not started by the end of a 100 us ramp. Fix: a power-on kick, a PMOS into n gated by a node held low
  by 0.2 pF of MIM and lifted to vdd by a copy of the core current, where the kick device is off and the
  copy sits at Vds = 0: 1.04 to 1.09 us at every corner, no static current.

## Channel benches and trim

- **Command benches saw other device currents than the plain decks.** The channel, pulse and trim benches
  start their own ngspice, which found no init file and so parsed the kit's models without the kit's
  `ngbehavior=hsa`; a cell's drain node sat at 0.81 V instead of 1.42 V. Fix: the fixture copies the kit's
  own `libs.tech/ngspice/spinit` into the run folder as `.spiceinit` before ngspice starts.
- **A trim on the ratio between taps k and k-1 spreads one cell's error.** That ratio is cell k's bypassed
  gain times link k times the ratio of node impedances, 1/gm2 of cells k and k+1, so it sets
  gm1(k) - gm2(k) = gm2(k+1): one cell 8 % off pushes its upstream neighbours to alternate about 15 % off
  in ratio (found by working the synthetic chain of the trim tests). Fix: the trim searches the state
  ratio r_k, which holds cell k alone, at its levels at both band edges.
- **The whole-channel transient is slow.** One nanosecond of the channel with its decode logic takes
  about 13 s at a 2 ps step, and a piecewise-linear pulse cut the step at each of its 600 points: 13 pulses
  of 5.5 ns would take 13 minutes a corner. Fix: the generator is a smooth function of time in series with
  the AC source, the pulse starts 4 sigma after zero and the record ends 2.4 ns after the input's centre
  at a 3 ps step (23 s a setting; a 2 ps step moves the arrival by 0.4 ps); the power run is 2 ns long, as
  the channel is static.

## LNA, second pass (current gain)

- **A tuned load on the Rlna node gives gain but not flat delay.** With about 150-220 fF on the node, a
  coil across it tuned to 4 GHz with Q near 2 (300-400 ohm) moves the node's group delay by 30-60 ps over
  3.1-4.8 GHz; a single coil holds the delay within 5 ps only up to about 1/wC (190 ohm on 223 fF).
  Fix: two transconductors. Mo1 (13 mS) sits on the peaked node, which then carries only about 150 fF,
  and drives an RC node (RB 400 ohm) whose falling delay the peaked node's rising delay cancels; Mo2
  (21 mS) drives the link. |G_i(4 GHz)| 11.9 at tt, 8.9 at ss_hot, delay within 6.7 % at every corner and
  code, 5.6 mA at code 8.
- **Delay flatness followed the poly resistors' corner.** With Rlna in series with Lpk only, the delay
  across the band rose by 14 % at ff_cold and fell by 8 % at ss_hot, against 1 % at tt: the low-resistance
  corner raises the peaked node's Q. Fix: part of the damping moved to Rp across the node, which damps
  more when it is low; 5.6 to 6.7 % over the corners.
- **Short mirrors moved the gain DAC 2:1 over corners.** The DAC's reference passed through three short
  mirrors (L = 0.15-0.18 um) at unequal drain voltages, and Mo1 ran at 0.9 mA at ss_cold and 2.0 mA at
  ff_cold for one ib. Fix: ib ends in 14 long units (L = 1 um), the DAC and the level-shift sink are copies
  of them, and one short PMOS mirror remains: Mo1 1.16 to 1.60 mA at code 8.
- **Long PMOS mirrors ate the supply.** A pfet_01v8 of L = 0.5 um needs 1.39 V of Vsg at 50 uA at tt and
  1.48 V at ss_cold (its threshold rises with length), which left the NMOS below the first cut's PMOS
  reference 0.14 V at 1.62 V. Fix: L = 0.18 um, 20 um wide, 1.05 V at ss_cold.
- **A replica-fed load leg left the output level to mismatch.** Mpl mirrored from a one-finger replica of
  a 2 mA transconductor differs from it by about 8 % (one sigma of a 0.36 um^2 finger), which through the
  2 k return to mid-rail moves out by about 0.3 V. Fix: Mpl's gate follows out through 61 k with 1.8 pF
  to vdd, so Mpl carries Mo2's current below a few MHz; a 7 uA sink through the 61 k lifts out 0.43 V
  above vdd - Vsg, out 0.76-1.21 V over the corners and codes.
- **NF, open.** 5.7 dB at tt and 6.9 dB at ss_hot (LNA bench, 290 K source) against the 4.5 dB budget:
  Min's own noise is 40 % of the output noise (F - 1 = 1.4, the common-gate bound), Rlna and Rp 17 %,
  Mo1 8 %. A noise-cancelling or gm-boosted input would need a second input device of about 100 mS or an
  inverting amplifier at Min's gate; not tried.
- **Pulse arrival was hundreds of picoseconds late.** With a 20 mV burst the LNA's output node shifted its
  DC level with the envelope and recovered slowly, and the chain passed that baseband tail to the load,
  where it outweighed the 4 GHz pulse in the energy centroid (setting 0: 995 ps against 411 ps from AC).
  Fix: a 0.2 mV burst, inside the small-signal range that the AC delay describes; the error fell from
  29 ps at 2 mV to 3.5 ps at 0.5 mV.

## LNA, third pass (gain code range)

- **A linear steered share cannot span the code.** A share (a + code) / (a + 15) of Mo2's current spans
  20 log((a + 15) / a) with a first step of 20 log((a + 1) / a): 12 dB needs a <= 5, steps under 1.5 dB need
  a >= 6. Fix: g2..g0 steer Mo2's current into out, (8 + code) of 15 cascode units, and g3 steers Mo1's
  current into the RB node, 16 or 7 of 16 units, so the shares multiply: 12.5 to 13.3 dB over the corners,
  code 0 at -6.8 dB and code 15 at +5.8 to +6.4 dB about code 8, steps 0.35 to 1.14 dB, monotonic.
- **Current gain at code 8, open.** With code 15 passing everything, code 8 sits 6 dB below the full
  current gain, which must then reach 26 dB at tt; at 7 mA it levels off at 23.1-23.3 dB whatever the
  split of current and fingers between Mo1 and Mo2 (both nodes sit near their RC limit, so width buys
  little). |G_i(4 GHz)| at code 8 is 17.1 dB (7.2) at tt against 20 dB.
- **Delay at the MSB-off codes, open.** At ff_cold codes 0-7 vary their delay by 7.7 % over the band, codes
  8-15 by 5.9 %. Not the RB node's DC level, which moves with the first stage's passed current: an ideal
  source that restored it left the 7.7 %. A path that skips the first-stage share (signal on vcas from the
  input cascode) likely weighs more when that share is 7 dB down; not traced further.

## All-pass cell and terminator, second pass (stage loss)

- **The link wants the opposite of the first guess.** A current-driven pi section Cd - L - Cn into R is
  Butterworth at Cd : L : Cn = 1.5 : 1.33 : 0.5, not 0.5 : 1.33 : 1.5, and its third-order term fixes
  R Cn. With 340 fF on node i (M1's gate through Cg 180 fF, M2 70 fF, bottom plates, tap, wires), a
  section whose delay varies 5 % or less loses 1.8 dB from the real dout (133 fF, 0.94 mS, 3.8 nH coil)
  and would lose 0.5 dB from a dout with half that capacitance and a third of that conductance (7.7 nH).
  Fix, partly: M3 at 40/0.25 instead of 60/0.25, Cc and Cg on cap_mim_m3_2 with the bottom plate on
  node i, M1 at 130 um, cascodes at 60 and 30 um, the coil at 3.8 nH. A bypassed stage loses 1.83 dB at
  4 GHz at tt and 2.36 dB at ss_hot (3.66 and 4.50 before); open against 1 and 1.5 dB.
- **A PMOS cascode at dout did not help.** At 3.5 mA a 0.15 um pfet has 3 mS of output conductance and
  its source node carries its own Cgs plus the legs' drains, so the cascode still showed 0.8 mS and 90 fF
  at 4 GHz, no better than one leg, and cost 0.3 V that the M2 stack needs. Fix: single legs at 0.42 V of
  Vdsat (narrow, about 70 fF of drain), no resistor on dout: dout carries 133 fF and 0.94 mS.
- **dout's level without a load resistor.** With RL gone, dout's level rests on the legs' 1.6 k of output
  resistance: 1 % of mismatch between the legs and the NMOS side moves it 60 mV, and the replicas drift
  5-10 % against the devices over the corners. Fix: an integrating servo (long lvt pair, 10 pF) compares
  dout with 0.63 vdd and takes current back from the Pleg1 diode through Pservo. A first version drove a
  leg at dout: its drain added 25 fF and 0.2 mS there; a first integrator had 10-25 degrees of phase
  margin. Now 50 degrees or more, unity gain 0.25-1 MHz, dout within 10 mV of its reference (43 mV at
  ss_cold, code 31).
- **Replica feeds out of saturation.** Feeds mirrored from the legs' gates (0.3-0.4 V overdrive) left
  the M1 and M2 replica stacks starved at ss_hot, which moved node i and gm1. Fix: low-overdrive feeds
  (l = 1) and lvt cascodes. The M2 cascode gate still needs node i + Vds2 + Vgs of the cascode, about
  1.5 V at ss_hot, so Pgate2 sits 45 mV into triode there at code 31; open.
- **State levels moved with temperature.** The metal level resistors (0.32 %/K) against the coils' fixed
  ESR spread the states 0.12-0.16 dB at the corners. Fix: li1 resistors (0.06 %/K); 0.02-0.04 dB at tt,
  ss_hot and ff_cold. At ss_cold, code 16 sits at a ratio of 1.90 and the states spread 0.14 dB; open
  until the trim moves the code.
- **Trim range against power.** (48 + code) / 64 of I2 moved the ratio only -12 % at code 31 at the ss
  corners (gm2 + gmb2 grows as I2 to the 0.35-0.45), and a wider I2 range broke 4.5 mA at ss_hot, where the
  bias block gives 58 uA. Fix: I2 = (15 + code) / 31 of nominal while Psteer takes I1 down as the code
  rises: the cell's current moves 4 %, the ratio +53..+68 % / -17..-23 % over the corners.
- **Bench taps.** The first benches loaded the gate nodes with an 8 um stand-in, 10 fF; the tap's real
  input is about 28 fF. Fix: the benches instance the tap cell (off on the cells, on on the terminator).
- **The trim mistrimmed every cell at ss_cold.** Aimed at r_k levels characterised at tt, the search moved
  all six ratio words from 16 to 24 at ss_cold: the Cgs term moves r_k alike in every cell at a corner, so
  the tt levels pointed about 12 % away from the all-pass ratio there and the channel lost about 6 dB, more
  than the gain code could return. Fix: each cell is aimed at the mean of the six cells' r_k at nominal
  words, measured at the same corner; the trim removes the cells' differences and leaves the common ratio
  to the constant-gm bias and the common gain to the gain step.
- **The gain target was out of reach at ss_cold.** Characterised at tt on gain code 8, the target sat at
  the top of the corners' spread: at a fixed code the channel is about 10 dB lower at ss_cold (its common
  ratio is 1.87 against 2.0 at tt), and ss_cold fell 4.3 dB short at code 15. Fix: the target is tt's gain
  at code 2, where the ranges of all four corners overlap (codes 2, 14, 5 and 6 at tt, ss_cold, ss_hot and
  ff_cold). The channel's NF rises with the lower LNA output, and stays in signoff/pending.
- **Delay spread over mismatch, 3.31 ps before trim (limit 3 ps).** M1 (130 um) took its current 104:1 from a
  replica of half a finger (1.25/0.15 um), whose threshold mismatch set each cell's gm1 and so its
  sections' delay. Fix: four replica units and four cascode replica units as separate devices at four
  times the current, fed from four copies of the feed PMOS through four level-shift resistors in parallel.
  A single feed PMOS four times as wide and a resistor with mult = 4 did not scale (another model bin; the
  resistor's drop grew fourfold) and moved M1's current by 1.9 %, enough to put ss_cold's gain code on its
  end; with copies the operating point is the original's to four digits.

## Revision 2 (noise figure, common ratio, loops, drawn tap)

- **Common ratio drifted with the corner (attempt on DR15).** With M2 at its own density and M1's current
  set by a replica of 1.25 um fingers, the effective ratio ran from 1.90 (cold corners) to 2.05. Three causes,
  measured one at a time in an operating-point deck: the kit shifts Vth at a corner by a factor that follows a
  device's total width (0.035 x 7 / w), so a small replica and a 130 um M1 part by 5 to 9 % at ss and ff; the
  replica feed's PMOS mirror (l = 0.35) lost 6 to 13 % to its Vsd, and at l = 2 its diode squeezed the NMOS
  feed into triode at ss_cold; and M2's body effect (gmb2 / gm2 from 0.11 at ff_cold to 0.14 at ss_cold).
  Fix: M1's replica is one device of eight M1 fingers, the feed is lvt PMOS at l = 4 from ib mirrors at
  l = 4, M2 runs at M1's current density (21 of 52 fingers) with its body on its source, and Cg is smaller
  (k = 0.90). The ratio now lies within 2.005 to 2.031 over the corners (bench apcell_ac, schematic).
- **Removing Psteer.** The trim DAC also took I1 down as it took I2 up, through a short PMOS whose match to
  the DAC diode moved with the corner. It is gone; the DAC acts on I2 alone, whose chain held within 1 %.
- **Level resistors against the corner.** A state's level step from M1's Cgs grows as 1/fT, which a fixed
  resistor cancels at one corner only. Switches sized for more Ron in the 24 ps arm (Ron also grows as 1/gm)
  made it worse: S24 is in parallel with L12, so its Ron shows up partly as inductance and raised the 24 ps
  state's level at ss_hot. Fix: equal switches again and the li1 level resistors set so that the corners'
  steps straddle zero (state 24 against state 0 at 4 GHz: -0.21 to +0.22 dB); the S21 spread of the trimmed
  channel is 0.41 to 1.06 dB over the corners.
- **NF, attempt 1: tap 6 and the common ratio.** Tap 6 as an M1-sized transconductor on the cells' M1 bias,
  the follower AC-coupled from sum, the ratio held by design and the gain target set where ss_cold reaches
  code 14. NF went from 17.4-20.0 dB to 10.9-12.3 dB (ss_hot worst, channel bench, schematic). The cells'
  last stages now dominate: cell 6 alone makes about 22 % of the output noise and cell 5 14 %, because each
  link loses 1.4 to 3.1 dB (bench link_ac) before the next cell adds its own.
- **NF, attempt 2: cascoded PMOS legs (DR23).** A lvt PMOS cascode under the legs (legs at 0.3 V of Vdsat,
  gate 0.5 V below a cascode's Vsg, servo reference at 0.55 vdd) took dout's conductance down, but at
  1.62 V it left Pleg1 0.06 V into triode at ss_hot and moved the link off its tuning: link loss 2.8 dB at tt
  and 4.3 dB at ss_hot against 2.0 and 3.0 dB without it. Withdrawn.
- **NF, attempt 3: node i capacitance.** A smaller coupling capacitor (2.4 pF, bottom plate halved) with the
  coil retuned, a narrower M3, and longer PMOS legs (l = 0.5) for less dout conductance: each cut the node's
  capacitance or conductance and each added it elsewhere (Cc's reactance, M3's output conductance, the legs'
  drain area); link loss at tt moved from 2.0 dB to 1.85-2.3 dB with worse flatness. Withdrawn. What remains
  is the plan's last lever, scaling the cells down with tap 6 kept (DR24), and more LNA gain.
- **NF, attempt 4: cells at half size (DR24).** A first pass by a script over every device of the cell came
  out at a ratio of 2.30 to 2.92 and was dropped. The second kept the replicas and bias chains and halved
  only the signal devices: M1 and M2 at 25 and 10 fingers, the cascodes, M3 (its degeneration as pairs of
  the same strips), the switches with doubled level resistors, the legs, Cc; tap 6 kept M1's new size,
  the coils doubled, and Cg was re-centred, because the taps' fixed input capacitance on the gate node
  lowers k as Cg shrinks. The channel at ss_hot then gave 12.8 dB against 13.3 dB, but each link lost
  about 0.3 dB more to the capacitances that do not scale (taps' inputs, wires), and the trim moved the
  nominal channel's words to 15 to 18 because the cells' surroundings (the LNA's link, the terminator)
  now weigh more: line 2.9 ps and S21 spread 1.36 dB at ss_hot. Withdrawn: 0.4 dB is not worth that.
- **Summing pole below budget.** With tap 6's cascode drain and the AC-coupled follower on sum the summing
  node carries about 200 fF on 150 ohm: its pole sits at 4.5 to 6.5 GHz (bench sum_op) against 7 GHz. It is
  common to every setting and leaves the spread and the delay line alone; the flatness of the trimmed
  channel stays at 2.3 to 3.3 %.
- **Loop benches needed the terminator's new pins.** The first four-corner run of the servo and LNA loop
  benches failed with too few parameters for `term`, whose pins grew by sum and sel. Fix: the benches give
  the terminator its pins, with sum on the kit resistor as in cell_op.
- **Tap layout.** Each of Mt's 14 gates first had its own strap to a third-metal track, 13.8 fF on tg (input
  43.8 fF extracted, gm 9 % low); one first-metal bus over the gates brought it to 10.3 fF (37.3 fF input).
  A riser without its via2 split tg in two, and the extracted tap still simulated, at 0.007 mS, because the
  first bound was 0; the tap_gm row now has a real floor. MIM spacing (capm.11), n-well notches (nwell.2a,
  hvi.5) and third-metal minimum area (met3.6) were mended in the script. The kit's MIM generator clamps a
  plate to 30 um without a word, so the script stops instead; the cell's larger MIMs will need unit forms.
- **Common ratio at the crossed corners.** At the crossings outside CI (`make crossed`) the ratio left its
  +/-2 % window: 1.92 at ss, 85 C, passives low; 2.06 at ff, 85 C, 1.62 V; 2.07 at sf and 1.94 at fs
  (bench apcell_ac, schematic, `make crossed` on commit c4be520). The passives move M1's and M2's Vds through the level-shift resistors, and
  at 0.1 to 0.15 V above Vdsat the gm of an L = 0.15 um device still follows its Vds; the skewed corners move
  the lvt PMOS feed of I1 against the regular PMOS mirror of I2. Tried: R3 and its replica built from the
  same 5.73 um strips (four in parallel, ten in series), which moved the ratio by under 1 % and was not
  kept; larger level shifts (M1 Vds +0.07 V, M2 +0.08 V), which
  brought ss with low passives to 1.97 but pushed ff_cold to 2.05 and left M2's cascode 13 mV into triode
  at ss_hot, so they were withdrawn. Listed, not mended: the trim's ratio search covers mismatch only, so at
  these crossings the S21 spread will carry the ratio error (about 0.7 dB a 10 % error over six cells).
  On the drawn cell (`make crossed` on commit c8b18cf) the ratio read 1.910, 2.065, 2.056, 2.067 and
  1.942 at the five crossings, all outside the window; listed, not mended.

## Pulse at a working level

- **Whole-record centroid at a working level.** Setting 0 read 477.0 ps against an AC delay of 400.7 ps at
  7 mV on the first cut, and 456.1 ps against 421.5 ps on revision 2 at 3.5 mV. Cause: rectification in the
  first stages puts a baseband tail and a slowly settling bias shift on the output, and the centroid counts
  them as energy. Fix: the centroid of both records after the same zero-phase 3.1 to 4.8 GHz filter (401.9
  and 423.3 ps); at tt the arrival moves 0.11 ps between 0.2 mV and 10 dB below P1dB.
- **P1dB reference tone already compressing.** On revision 2 the -45 dBm tone sat 0.11 dB below the AC
  gain, with P1dB at -35.3 dBm, so the old fixed -40 dBm start would have taken a compressing level as the
  small-signal gain. Cause: the gain that revision 2 added. Fix: the first level must match the AC gain
  within 0.1 dB or the search steps it down, starting at -50 dBm.
- **Pulse bench time.** The revision-2 trim takes 8 to 11 minutes at a corner, against 4.6 before, so the
  working-level bench runs about 15 minutes at tt with settings 0, 6 and 12 only; all 13 would take about
  23. The bench time-outs were raised to match.
- **CI over its 30 minutes.** The clean-clone run of commit 7525e6f took 2556 s after install; its spec
  group alone took 2274 s, with the pulse bench at 25 minutes a corner and the channel bench at 13.
  Cause: every operating point of the channel fell back to gmin stepping (about 300 Newton iterations,
  3 s), because SPICE's junction start finds neither the cells' dout servos, the LNA's level loop nor
  the bias core's state, and each trimmed run takes about 120 operating points (the trim's sweeps, then
  one a setting). Fix: the benches' fixture runs one operating point at the nominal words and gives
  the servos', the level loop's and the core's levels to every later one as .nodeset, a start that Newton
  then leaves (about 52 iterations); the bias core's PMOS gate and kick node joined them after the run of
  commit 50afbc8, in which three of the five mismatch samples and ff_cold still fell back on most
  operating points (a sample's channel run took 14 minutes against 4). From that start Newton stopped
  0.1 mV short of the level loop's
  level, within tolerance, and at ss_cold the pulse arrived 0.9 ps early as the transient settled it, so
  the benches with transients take gmin stepping from the same start after the trim (about 110
  iterations), which lands on it; the trim sweeps only the frequencies it reads (a first version swept two points, which
  ngspice's linear sweep turns into one, and every trimmed bench stopped in CI). The channel figures at tt came out the
  same to five digits (channel bench, extracted); a trim sweep fell from 4.8 s to 1.4 s. The next
  clean-clone run (commit 4c89214) took 1803 s, with a working-level pulse of all 13 settings that started
  late and ran 16 minutes. Fix: the working-level pulse keeps settings 0, 6 and 12, the rows that run
  longest (the working-level pulse, the mismatch samples) come first among the project's rows, since
  signoff starts the runs in the order of the rows, and the untrimmed samples read each delay from a
  three-point sweep without the first operating point.

## Trim on mismatch

- **A ratio word left the trim's window.** On five fixed-seed mismatch samples at tt the trimmed channel's
  ratio words spread from 12 to 20, and in the fifth sample cell 4 needed 11, five codes from nominal, so
  the trim failed as it must. Cause: I2 followed a DAC diode and a sink mirror of about 0.6 um^2 each and an
  M3 replica of 0.25 um^2, whose mismatch moved each cell's gm2 by several percent. Fix: the DAC diode and the
  sink mirror at l = 1.4 um with four times the area, and M3's replica as four separate units; the words now
  lie within 14 to 19 and all five samples trim (S21 spread 0.23 to 0.50 dB, line 0.39 to 0.88 ps, channel
  bench on commit 6a65469; the CI run of 68fd042, whose bias block lost an output and so draws other samples,
  gives words of 14 to 18, 0.29 to 0.68 dB and 0.64 to 1.06 ps). The
  longer PMOS moved the cold corner's common ratio to 1.97, its chain gain and so the common gain target
  down by about 1 dB, and the noise figure up by about 1 dB at every corner; the ratio stays within its
  window.

## Drawn cell and terminator

- **Poly resistors extracted as generic poly.** Assembled from its sections, the cell's 13
  high-resistance poly resistors came out of Magic's extraction as res_generic_po. Cause: Magic leaves a
  resistor cell's rpm implant out of every GDS write after the first in a session, and each section is
  written before its leaf. Fix: the assembly flattens each section into the leaf, and a section flattens
  the resistors it writes itself.
- **Layout script faults met by the sections.** core::row read a gate only from the nmos and pmos layers,
  so lvt devices stopped the run; core::read_mag assumed half-lambda units, which Magic drops when every
  shape of a cell lies on the 0.01 um grid, and placed such devices off their wiring; core::resistor gave
  pad centres on the half grid, where a centred via1 was written without its cut (an open that LVS
  caught). All three are mended in core.tcl.
- **dout's wiring was ten times its estimate.** The first drawn cell carried 117 fF of wiring on dout
  against the schematic's 10 fF: the legs' drain metal over their n-well and beside the source columns
  (64 fF in the load section) and the channel track between the wide supply tracks. Simulated on the
  extracted capacitance, a cell lost about 1 dB and gained 20 ps at tt (bench cell_step). Fix: the legs'
  columns contacted over their middle 35 % with the drains joined on a third-metal bar, the RF tracks of
  the assembly 3 um from their neighbours; 67 fF.
- **Coupling across the state switches.** Each 440 um switch coupled its two sides by 73 fF through the
  generator's full-length first-metal columns, so s1 carried 246 fF. Fix: each column covered with first
  metal only from the end it leaves by (80 % of its length); s1 203 fF, s2 94 fF. The local-interconnect
  columns' own 34 fF a switch remain.
- **Tap 6's cascode node.** dt6 carried 72 fF of row-long tracks and column metal. Fix: Mc6 stacked on Mt6
  with the columns joined by one strip between the rows; 23 fF.
- **Narrow stubs in series with the coils.** The first assembly climbed to its tracks on 0.28 um second
  metal, about 2 ohm in series with s1 and 4.5 ohm with s2, more than a switch's Ron, and invisible in a
  capacitance-only extraction. Fix: s1, s2, dout, sum and dterm climb on wide stubs onto arrays of vias.
- **Common ratio and state levels on the extraction.** The gate node's wiring (about 50 fF to ground
  beside Cg's own fringe) took k down, and the ratio to 1.947 to 2.001 over the corners (bench apcell_ac,
  extracted), out of its window at ss_cold; and the load on s1 and s2 moved the state levels, so the trim
  found the six cells' mean state ratio at 0.29 to 0.33 dB at ss_cold and ss_hot, beyond its 0.25 dB bound
  (channel bench). Tried: Cg's units from 16 to 17.1 um, which put the ratio at 1.971 to 2.032 but left the
  levels; then the state-24 level resistor from 0.75 to 1.17 um, which moved the levels by only 0.08 dB and
  cost ss_cold its gain code (both withdrawn). Fix: the state-0 level resistor from 0.83 to 0.45 um with Cg
  back at 16 um. It raises state 0, which takes the mean state ratio down at every corner, and the
  effective ratio in state 0 up by the degeneration it removes: ratio 1.981 to 2.030, and the trim passes
  at every corner.
- **Link retuned for the drawn loads.** With the extracted loads a 3.8 nH link's delay varied 19.7 % over
  the band (bench link_ac, tt; 6.1 % on the schematic), and the channel's group delay variation reached
  19.6 % against 15 %. Fix: a shorter link coil, with the state sections at 0.36 and 0.17 nH so that the
  full scale stays near 144 ps. Each link loses about 0.8 dB more at tt than on the schematic, so the
  common gain target fell from 11.9 to about 6 dB (`make characterise`) and the noise figure rose by about
  3 dB.
- **Link coil between two rows.** At 3.4 nH the pulse landed 4.0005 ps from the AC group delay at ss_cold
  (row pulse_agreement, limit 4) and the output stage took 15.05 % of the added noise at ss_hot (row
  dr14_output_noise_share, limit 15), each a hair over. The coil moves them apart: 3.3 nH gave 3.71 ps and
  15.6 %, 3.5 nH 4.2 ps and 14.5 %, 3.6 nH 4.8 ps and 13.9 % (benches pulse at ss_cold and channel at
  ss_hot, extracted). A wider LNA output transconductor (54 units for 42) raised the gain target by only
  0.4 dB, as the level loop's load leg takes the headroom. Fix: the terminator's Cg at four 22 um units,
  so that tap 6's gate takes more of its node (k about 0.94, 0.2 dB more signal over tap 6's own noise),
  and the link at 3.35 nH: 3.86 ps and 14.8 %, each within its limit by a small margin (CI run of
  commit 7525e6f).
- **State levels on the drawn fingers.** The benches simulated each 88-finger state switch as one BSIM4
  instance, and the kit's nfet (rbodymod = 1) gives every instance the same fixed body resistors whatever
  its finger count: one switch held off showed 274 fF behind 11.7 ohm at tt, where its 88 drawn fingers
  show 278 fF behind 0.28 ohm. The state levels had been balanced on that loss. Finger by finger, every
  24 ps state stood 0.3 dB above its 0 ps state at the slow corners: S21 spread 1.86 and 2.14 dB at
  ss_cold and ss_hot, the trim's mean state ratio 0.31 and 0.33 dB against its 0.25 dB bound, and a full
  scale of 166.6 ps against 165.6 ps at ss, 1.98 V, 85 C (`signoff sim` of the channel bench, commit
  cacd094). The six cells' mean state ratio ran from -0.06 dB (ff_cold) to 0.33 dB (ss_hot). Cause: Ron
  (1.09 to 2.44 ohm over the corners for 440 um) is not common to the states. The arm of state 24
  bypasses L12 in parallel with the coil's 4 ohm, so that state sees about half of Ron's swing while
  state 0 sees all of it, and every slow corner (high Ron) lifts state 24 against state 0. Tried, with
  the coils and resistors altered in one ngspice process over the five corners: the state-0 resistor
  0.3 ohm down, the state-24 resistor 0.3 to 0.6 ohm up, and the state-24 level moved into a resistor
  in series with L24. Each moved the corners alike or by more at ff_cold, and left them 0.40 to 0.47 dB
  apart. A Ron held over the corners (emulated by offsetting the arms' resistors at each corner) narrowed
  them to 0.27 dB, but a gate level that holds Ron from the bias block reached only 2.5 to 3 ohm at
  1.62 V, where state 24 follows its arm even less. Switches of 176 fingers narrowed the corners to
  0.19 dB but raised the group delay variation of setting 12 to 15.3 % at ss_hot (drawn, sections at
  0.255 and 0.118 nH). Fix: switches of 132 fingers (Ron about 0.7 to 1.6 ohm, scaled from the 440 um figures), the sections at 0.286 and
  0.132 nH for their larger junctions, the state-0 and state-12 level resistors at 0.48 and 0.40 um, and
  Cg at four 15 um units, since the smaller Ron took the common ratio in state 0 up by 1.6 % (2.015 to
  2.052 at 16 um; 14.4 um overshot to 1.970 at ss_cold). The states' steeper delay slope then took the
  pulse at ss_cold to 4.60 ps at setting 12 (limit 4), and the link coil moves it against the output
  stage's share of the noise at ss_hot: 3.35 nH gave 4.60 ps and 14.13 %, 3.25 nH 3.98 ps and 14.68 %,
  3.15 nH 3.52 ps and 15.23 % (limit 15). The link is at 3.22 nH: 3.83 ps and 14.85 % (`signoff sim` of
  the pulse and channel benches, commit af545ce). Figures in README section 2.

## Control block

- **Reset muxed into the latch data.** Read through read_slang, the setting and tap latches came out as
  plain latches whose gate was load or not rst_n and whose data was code gated by rst_n, so rst_n rising
  would race the gate. Fix: the synthesis reads the RTL with read_verilog, which keeps the asynchronous
  reset and maps to the kit's dlrtp; the OpenROAD flow uses the same front end and the same latch map.
- **Aliased nets in the mapped netlist.** Once the internal names were hidden, buses that held one bit of
  a port kept an assign (net_1[0] = tap[0]), which the SPICE writer refuses. Fix: splitnets before the
  names are hidden, so that opt_clean removes every alias.
- **Unknown outputs reported on known values.** Inside an automatic task, Icarus 13 returned the wrong
  branch for $isunknown on a concatenation, and 30 checks failed with every output known. Fix: the bench
  tests for x and z by an XOR reduction compared with 1'bx.
- **Flow without its slow and fast Liberty.** The stock sky130hd platform holds only the typical Liberty,
  and synthesis stopped on the slow corner's file. Fix: SLOW_LIB_FILES and FAST_LIB_FILES name the kit's
  ss_100C_1v60 and ff_n40C_1v95 views.
- **Trim feedthroughs given half a cycle.** With every input timed from load's falling edge and every
  output from its rising edge, the DAC words had 2 ns from pin to pin and set the worst setup slack
  (1.60 ns). Fix: the DAC outputs are timed from the falling edge too, a whole cycle, as a static word
  can be; worst setup slack 5.78 ns on a latch input.
- **Control block in the channel's noise run, open.** With tobttd_ctrl in place of the bare decode (load and
  rst_n held high through 1 kohm), every AC figure of the channel bench agreed with the decode's to four or
  five digits (tt: INL 0.65296 against 0.65298 ps, S21 spread 0.32493 against 0.32495 dB, full scale and power
  unchanged), but .noise did not. At setting 12 the output noise of the source resistor fell from 0.910 to
  0.0737 nV/rtHz, and the gain that .noise itself reports fell from 1.0 to 0.081, while an AC run of the same
  deck at the same operating point gave the same S21 as before. NF read 34.3 dB against 16.6 dB, and the
  output stage's share 30.5 % against 11.9 %. Setting 0 behaves alike. Replacing the two
  special_pfet_01v8_hvt devices in each dlrtp by plain pfet_01v8_hvt gives the decode's noise back to seven
  digits. A single dlrtp beside the channel on nodes of its own (data at 0 or at 1.8 V) leaves the noise as it
  was, and driving load and rst_n from stiff sources changes nothing, so the fault needs the latches in
  the signal's control path. Cause, found after: the kit's cell netlists instance special_pfet_01v8_hvt
  without nrd and nrs, which that device's subcircuit defaults to 0, so BSIM4 resets its drain and source
  conductances to 1e3 S. With them in the deck every gmin and source stepping of the operating point fails
  (ngspice falls back to its transient start), and .noise reports the wrong gain. A copy of the device with
  nrd = nrs = 0.14/w, in a scratch deck only, gave the decode's noise (source resistor 0.910 nV/rtHz) and a
  plain operating point. Every latch of sky130_fd_sc_hd holds such devices (of its flip-flops, only the scan
  flip-flops with set do not), and the kit's cells are used as they are. Fix so far: the channel keeps the bare decode, and the control block
  is shown on its own (logic bench, flow, and the transistor-level transient at every corner).

## Channel model

- **First-order cells.** The first model gave each cell state one pole and one zero. Fitted to the cell's
  transadmittance (input node voltage to drain current), it missed the block's own group delay at 4 GHz by
  -4.3 ps in the bypassed state and -10.7 ps in the 24 ps state, because M1's Cgs with the degeneration
  and the cascodes make the cell second order (its delay stays flat or rises across the band, which no
  first-order all-pass does). Fix: one second-order section per state, with its own pole pair and zero
  pair, within 0.2 ps of the block at 4 GHz.
- **LNA as an input pole and a peaked node.** The LNA carries about 100 ps with a delay peak mid-band,
  which that form could not follow. Fix: two second-order sections in cascade, within 0.02 ps.
- **Node loading as a conductance and a capacitance.** Over the band a cell's input node goes from 9.3 to
  10.0 mS and from 441 to 402 fF (24 ps state, tt). With g + sC the model read setting 12 28 ps above the
  transistors and each 24 ps state 2.9 ps long, although every block fit was within 0.2 ps: the error sat
  in the links, which the node terminates. Fix: a series branch (M1's gate behind Cg and its degeneration
  look like one) beside g and C, fitted per state. The model then lands within 1 ps of the transistors at
  settings 12 and 0 at tt.
- **Tap 6 refused as leading in phase.** Tap 6 inverts, and the one-pole fit's check read the sign of the
  fitted gain as the sign of the pole. Fix: every transfer is a gain times sections, the gain's sign apart.
- **Summing node as one pole.** A single RC missed the summing node's delay by 0.8 ps at 4 GHz (the
  follower's coupling and the off taps' drains). Fix: a second-order section, as for the follower.
- **Bypassed cell's fit at ss_hot.** The bypassed state's section ran its pole damping to zero from every
  start, and the bench stopped, because the fit kept the lowest cost whatever the form and then refused
  it. Fix: the fit keeps the best start among those that land inside the form, with two more starts (a
  low pole pair with a real left-half-plane zero, as the bypassed cell fits at tt, and a pair near 10 GHz).
- **The model's circuit fault cost 12 minutes of CI.** The first planted slip in a circuit that moves a
  figure of the model transposed the link coil in the channel netlist (3.53 for 3.35 nH), which only the
  trimmed channel sees, so its row (model agreement, 7.86 ps at tt) reran the model bench at four corners:
  744 s of the clean-clone run of commit 50afbc8. Fix: the slip transposes the summing load's length
  (5.1 for 1.5 um, RLsum about 510 ohm), which the short sum_op bench catches (tap 6's headroom -0.041 V at
  ss_hot) and which the model carries into its figures (model bench at tt with the slip: setting 12 at
  581.57 ps against 579.73, error against the transistors 1.55 against 0.93 ps, S21 6.14 against 6.04 dB).
