# tobttd

tobttd is a trimmed true-time-delay receive channel on SKY130 for the 3.1 to 4.8 GHz band of an impulse
ultra-wideband radar. It delays its 50 ohm input by 0 to 144 ps in 13 steps of 12 ps, so that four channels
at 2 cm spacing steer a beam from 10.4 to 46 degrees. The delay comes from six first-order active all-pass
cells, each a common-source/common-gate pair whose source-degeneration coil is switched in 12 or 24 ps
sections. Every setting runs through all six cells, so the stage delay set by parasitics cancels between
settings. M1 and M2 of every cell run at one current density, so the gm ratio that makes each cell an
all-pass is a finger ratio at every corner. A production trim that uses only amplitudes equalises the
cells' ratios against mismatch and sets the channel gain at every corner.

## 1. Block diagram

```
 RFIN -+- LNA: CG input, peaked load, two gm stages, 4-bit gain steering ==> link
       Lin                                                                  |
   [cell 1] ==link==> [cell 2] ==> ... ==> [cell 6] ==link==> [terminator + tap 6]
     |gate      |gate                |gate                       |  (M1-sized, the delay tap)
   tap 0      tap 1       ...      tap 5                         |
     +----------+---------- SUM (RLsum) -------------------------+--C--> source follower --> RFOUT
 bias: constant-gm core (K = 8) on the external RREF, start-up, 15 mirrored 50 uA outputs
 logic: code[3:0], tap[2:0] --> delay_decode --> d12[5:0], d24[5:0], sel[6:0]
        (tobttd_ctrl, the same decode behind latches on load and rst_n, is built and verified on
         its own; the channel's netlist still holds the bare decode, see section 8)
```

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, every figure at every corner,
the trim codes, the typical curves and a comparison with the published receiver that the IP starts from.

A link is the drain node's capacitance, a series coil and the coupling capacitor into the next cell's
common-gate input. The coils are lumped models with a Q of 10 at 4 GHz and sit outside the drawn core.
Tap 6 is the terminator's M1 position made into a transconductor, so the delay tap has an M1's gm; taps 0
to 5 are small and serve test access. The follower is AC-coupled from the summing node, so its operating
point does not move with the selected tap.

## 2. Results

The table below holds every row of the specification and the project's rows at every corner. The figures
come from the whole sign-off of `.ci/run` on a clean clone of commit 7525e6f (exit 0, 2556 s after install
on an 8-core machine), which ended SIGNOFF OPEN for `signoff/tobttd.toml`, with every failure in
`signoff/pending`, and SIGNOFF PASS for `signoff/core.toml`. They are taken after the production trim at
each corner unless the row says otherwise. The cells, the terminator and the taps are simulated from their
drawn layout: the cell and the terminator as their schematic devices with Magic's extracted capacitance
(section 6), the taps from Magic's netlist. The LNA, the bias block, the output stage and the decode logic
are schematics, and the coils are lumped models. The netlist column says which: extracted where the
bench holds only drawn leaves and kit devices (with the lumped coils), schematic where it holds none,
and mixed for the whole channel and the benches that pair a drawn leaf with the bias block or the
output stage (cell_op, sum_op). Corners: tt 1.8 V 27 C; ss_cold 1.62 V -40 C; ss_hot
1.62 V 85 C; ff_cold 1.98 V -40 C.

| row (bench) | limit | tt | ss_cold | ss_hot | ff_cold | netlist | status |
|---|---|---|---|---|---|---|---|
| delay line, worst distance from the line (channel) | <= 4 ps | 0.65 | 0.96 | 1.26 | 0.32 | mixed | met |
| full scale, setting 12 less 0 (channel) | 122.4 to 165.6 ps | 144.3 | 141.1 | 143.7 | 141.5 | mixed | met |
| group delay variation, worst setting (channel) | <= 15 % | 4.3 | 4.3 | 5.0 | 4.2 | mixed | met |
| S21 spread over 13 settings (channel) | <= 1.5 dB | 0.32 | 0.98 | 1.15 | 0.95 | mixed | met |
| S11, worst over band and settings (channel) | <= -10 dB | -21.0 | -16.0 | -20.7 | -20.6 | mixed | met |
| NF at 4 GHz, setting 12, 290 K source (channel, .noise) | <= 10 dB | 16.6 | 15.0 | 16.4 | 15.5 | mixed | missed |
| power, buffer excluded (channel) | <= 100 mW | 66.4 |  |  |  | mixed | met |
| pulse through every setting, distance from the line (pulse) | <= 4 ps | 0.74 |  |  |  | mixed | met |
| pulse against AC group delay (pulse) | <= 4 ps | 3.24 | 3.86 | 3.65 | 2.79 | mixed | met |
| sigma of full scale before trim, 30 samples (untrimmed) | <= 3 ps | 1.09 |  |  |  | mixed | met |
| bias start-up after a 1 us and a 100 us ramp (startup) | <= 5 us | 0.94 | 0.99 | 0.97 | 0.92 | schematic | met |
| bias loop gain, Cx 2 to 50 pF on rref (bias_loop) | <= -3 dB | -7.9 | -7.8 | -7.8 | -8.1 | schematic | met |
| input P1dB at 4 GHz (p1db, stretch) | >= -12 dBm | -32.7 |  |  |  | mixed | missed, stretch |

The project's rows come from the design review's findings (doc/design_review.rst); they are printed and
judged like the specification's. The last three hold each drawn leaf alone.

| project row (bench) | limit | tt | ss_cold | ss_hot | ff_cold | netlist | status |
|---|---|---|---|---|---|---|---|
| output stage's share of the added noise (channel) | <= 15 % | 11.93 | 13.41 | 14.82 | 9.08 | mixed | met |
| common gm ratio at the nominal word (apcell_ac) | 1.96 to 2.04 | 1.999 | 1.981 | 2.014 | 2.031 | extracted | met |
| state ratio r_k at the nominal word (apcell_ac) | <= 0.05 dB | 0.07 | 0.11 | 0.22 | 0.39 | extracted | missed |
| trimmed S21 spread, 5 mismatch samples (channel) | <= 1.5 dB | 0.11 to 0.60 |  |  |  | mixed | met |
| trimmed line, 5 mismatch samples (channel) | <= 4 ps | 0.86 to 1.05 |  |  |  | mixed | met |
| headroom of tap 6, follower and sink, tap 6 or tap 0 on (sum_op) | >= 0 V | 0.18 | 0.15 | 0.15 | 0.23 | mixed | met |
| servo phase margin, words 0, 16, 31 (servo_loop) | >= 45 deg | 56.0 | 65.6 | 69.3 | 49.8 | extracted | met |
| servo gain margin (servo_loop) | >= 10 dB | 16.1 | 17.8 | 21.1 | 14.2 | extracted | met |
| LNA level loop phase margin, 16 codes (lna_loop) | >= 45 deg | 74.0 | 63.4 | 79.9 | 70.4 | schematic | met |
| LNA level loop gain margin (lna_loop) | >= 10 dB | 74.2 | 74.9 | 76.8 | 71.6 | schematic | met |
| cell headroom, words 0 and 31 (cell_op) | >= 0 V | 0.119 | 0.093 | 0.016 | 0.168 | mixed | met |
| LNA headroom over every gain code (lna_op) | >= 0 V | 0.26 | 0.21 | 0.21 | 0.28 | schematic | met |
| M1's gate phase against node i, 3.1 GHz (apcell_ac) | <= 2 deg | 0.32 | 0.28 | 0.31 | 0.33 | extracted | met |
| M1's gate phase against node i, 4.8 GHz (apcell_ac) | <= 2 deg | 0.32 | 0.28 | 0.33 | 0.30 | extracted | met |
| pulse 10 dB below input P1dB, settings 0, 6, 12 (pulse_level) | <= 4 ps | 3.40 |  |  |  | mixed | met |
| link loss at 4 GHz (link_ac) | <= 0.5 dB | 2.84 | 2.31 | 3.91 | 2.09 | extracted | missed |
| link delay variation (link_ac) | <= 4 % | 9.1 | 12.1 | 11.0 | 9.3 | extracted | missed |
| a cell's three states at 4 GHz (apcell_ac) | <= 0.1 dB | 0.04 | 0.10 | 0.21 | 0.31 | extracted | missed |
| LNA current gain at code 8 (lna_ac) | >= 20 dB | 17.1 | 16.8 | 14.6 | 19.4 | schematic | missed |
| tap transconductance (tap_ac, signoff/core.toml) | 2.6 to 4.7 mS | 3.45 | 3.56 | 2.92 | 3.99 | extracted | met |
| a cell's 24 ps step alone (cell_step, signoff/core.toml) | 19 to 27 ps | 22.4 | 24.5 | 21.4 | 23.7 | extracted | met |
| terminator's current gain alone (term_ac, signoff/core.toml) | 0.9 to 4.5 dB | 3.06 | 3.22 | 2.03 | 3.99 | extracted | met |

The trim's gain codes were 8, 14, 13 and 3 at tt, ss_cold, ss_hot and ff_cold, and every ratio word stayed
at 16 at the corners (17 for cell 1 at ff_cold), which carry no mismatch; on the five mismatch samples the
words moved within 13 to 18. The gain target, 6.1 dB at setting 12 and 4 GHz, is the lowest gain that the
four corners reach at gain code 14 (`make characterise`). The channel's delay at setting 0 is 434.5 ps at
tt. The added noise at tt splits 6.3 % LNA, 81.8 % cells with their links and 11.9 % output stage; the last
cells dominate, because each drawn link loses 2.1 to 3.9 dB before the next cell adds its own noise.

## 3. Set-up and use

Two commands do all set-up and use on a fresh machine of this project's kind (Debian with the EDA tools of
the `chip` image and the sky130A kit at `$PDK_ROOT`):

| command | what it does |
|---|---|
| `make channel` | the main job: builds the decode logic and the drawn leaves with their extracted netlists, and runs the channel bench (trim, then every channel figure) at the typical corner |
| `make test` | builds and runs every test: the measurements, the loop margins, the trim, the model's fit and array, the curve tables, and the logic bench's and flow's readers |

Other targets are `make bench BENCH=pulse CORNER=ss_hot` for one bench at one corner, `make characterise`
for the trim's targets at the four corners (it rewrites `trim/constants.tcl`), `make crossed` for the
blocks' short benches at the crossed corners, `make plot` for the layout pictures, `make curves` for the
datasheet's curves at tt and `make curves-beam` for its beam pattern (both need gnuplot, Debian's
gnuplot-nox), and `make signoff` for the whole sign-off.

## 4. Tools

`signoff` is required. It is the project's sign-off: it runs every bench at every corner of
`signoff/tobttd.toml`, holds each figure to the specification, and for the drawn core (`signoff/core.toml`)
runs DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure stands in `signoff/pending`. The other tools are ngspice 45, Magic, KLayout, Yosys with read_slang,
Icarus Verilog, OpenVAF (the channel model), OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` (the control
block's flow), Tcl 8.6 and GNU make, and gnuplot for the datasheet's curves outside CI. `.ci/run` installs
Tcl and make from Debian's packages, and Debian's ngspice, Icarus Verilog and Yosys where the machine has
none; OpenVAF and OpenROAD come with the machine, and `.ci/run` stops if either is missing.

## 5. Crossed corners

Each block's shortest bench ran once, outside CI, at the crossings that the ranges allow (`make crossed` on
commit c8b18cf, with the cell, terminator and taps extracted): ss at 85 C and 1.62 V with passives low, ff
at 85 C and 1.62 V, ff at -40 C and 1.98 V with passives high, and sf and fs at 27 C and 1.8 V. Every block
worked there: the smallest headroom of a cell device was 0.023 V and of the LNA 0.134 V (ss, 85 C, passives
low), the summing node kept 0.096 V, the servo's phase margin was at least 50.5 degrees and the LNA loop's
72.6 degrees, the bias started within 1.05 us and its loop gain stayed at most -7.2 dB. One project row
missed beyond the locked corners: the common gm ratio read 1.910 at ss, 85 C with low passives, 2.065 at
ff, 85 C, 1.62 V, 2.056 at ff, -40 C with high passives, 2.067 at sf and 1.942 at fs, against 1.96 to 2.04
(doc/failures.md). The rows already pending read worst at ss, 85 C with low passives: LNA gain 12.9 dB,
state levels 0.47 dB, link loss 4.2 dB and state ratio 0.57 dB; link flatness 10.5 % at ff, 85 C, 1.62 V.

## 6. Drawn core

The cell, the terminator and the tap are drawn by `layout/core.tcl` from the kit's device generators in
Magic (`make layout`); `signoff/core.toml` holds their DRC (KLayout and Magic), LVS and one row on each
leaf alone. The cell and the terminator are each drawn as sections, one file a section, that the leaf's
assembly sets side by side and joins on third-metal tracks above them. The cell's bias section and input
section are the terminator's too.

| leaf | sections, left to right | size (um) | area (um2) |
|---|---|---|---|
| apcell | bias and trim DAC (apbias), input node with Cc and Cg (apin), common-source half with the state switches (apcore), load legs and servo (apload) | 919.0 x 162.4 | 149190 |
| term | apbias (word tied at code 16), apin with Cg of 22 um units (apterm), tap 6 (termtap) | 705.9 x 104.3 | 73620 |
| tap | one section | 83.6 x 34.3 | 2867 |

Matched devices are interdigitated with dummies at the row ends: M1 with its replica (ABA) and the
cascode with its replica above it, M3 with its four replica units (ABBA), the ib mirrors of the bias
section in one row, the PMOS feed and cascode-bias mirrors, Pdac with Psink and the two legs around the
Pleg1 diode. M2 and its replica each sit in an isolated p-well in one deep n-well, since their bodies are
on their sources, so M1 and M2 are matched by their replicas and not by interdigitation.

The three switch arms of a cell (switch, level resistor and return) are drawn alike, and the script
prints each arm's squares of metal and vias, since the extraction carries no wire resistance. From
`make build` of commit 7525e6f:

| arm | metal1 | metal2 | metal3 | metal4 | via1 | via2 | via3 |
|---|---|---|---|---|---|---|---|
| state 0 | 14.3 | 1132.6 | 53.1 | 53.1 | 210 | 347 | 975 |
| state 12 | 14.3 | 1132.5 | 53.1 | 53.1 | 210 | 347 | 975 |
| state 24 | 14.3 | 1133.2 | 53.1 | 53.1 | 210 | 347 | 975 |

The benches read operating points of the cells' devices by their schematic names, which Magic's own
netlist renumbers, so the cell and the terminator are simulated as their schematic devices with every
capacitor of Magic's extraction on them (`layout/annotate.tcl`, `make annotate`), together with the
junction of each isolated p-well to its deep n-well, which Magic does not extract; it is taken from the
kit's pw2dn diode at node i's reverse bias at tt (1.3 V). signoff checks that this netlist matches the
schematic and holds Magic's capacitance. The tap is simulated from Magic's netlist. The extracted wiring on
the cell's RF nodes (commit 7525e6f), against the estimates that the schematic carried before the layout:

| net | extracted wiring (fF) | largest parts | estimate before (fF) |
|---|---|---|---|
| i (M2's source, Cc and Cg bottom plates) | 116, and Cc and Cg fringe 195 and 86 | vss 53, vdd 33 (well junction 30), d2 12.5 | 80 |
| gtap (M1's gate) | 52, and Cg fringe 86 | vss 36, s1 6.4, cd 5.8 | 5 |
| dout | 67 | vss 21.6, vdd 14.9, cd 8.8, d2 4.8 | 10 |
| s1 | 203 | azero 58.7, a12 58.7, vss 32.7, cd 19.1 | 5 |
| s2 | 94 | a24 58.7, vss 16.6, g24 12.8 | 5 |

With these loads the link coil moved from 3.8 to 3.35 nH, the state sections from 0.383 and 0.182 nH to
0.36 and 0.17 nH, the state-0 level resistor from 0.83 to 0.45 um, and the terminator's Cg to four 22 um
units (doc/failures.md).

## 7. Repository

| folder | contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block (coil, lna, apcell, term, tap, sumbuf, bias) and the channel netlist |
| `layout/` | the Magic script that draws the core's leaves, one file for each section of the cell and the terminator and for their assembly, the annotation of the extracted capacitance, and the layout plot |
| `rtl/` | the delay decode and the control block tobttd_ctrl in SystemVerilog |
| `flow/` | their Yosys scripts and netlist writers, which check every cell's pins against the kit, and the control block's OpenROAD flow |
| `model/` | the Verilog-A channel model, its fit from block runs, the four-channel array and the beam plot |
| `plot/` | the datasheet's curves from the benches' tables |
| `measure/` | group delay, line fit, flatness, noise figure, pulse arrival, compression and loop margins |
| `trim/` | the production trim, its ngspice pipe and its characterised targets |
| `bench/` | block decks, the channel's Tcl benches, the model bench, the logic bench with its behavioural channel, and the crossed-corner configuration |
| `signoff/` | the sign-off configurations, the specification's locked limits, the pending list |
| `tests/` | the test runner, test suites, test cases, planted faults and the logic bench |
| `doc/` | the datasheet with its tables' generator, design review findings, design failures, design notes on the LNA and bias, curves and pictures of the three drawn leaves |

## 8. Status

`signoff/pending` lists every row that is not met yet, with its measured figure and reason, and every part
of the specification that is not built yet: the Verilog-A model, the registered control block and its flow,
two of the planted faults and the datasheet. The noise figure misses by 5.0 to 6.6 dB on the drawn cells,
after four recorded attempts on the schematic (doc/failures.md). The whole of `.ci/run` took 2556 s after
install, over the 30 minutes aimed at: the channel and pulse benches run slower on the extracted cells.
