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

The tables below hold every row of the specification and the project's rows at every corner, and are
written from the sign-off's own tables by `doc/characteristics.tcl` (the datasheet, doc/datasheet.md,
carries the same tables). They are taken after the production trim at each corner unless the row says
otherwise. The cells, the terminator and the taps are simulated from their drawn layout: the cell and the
terminator finger by finger as Magic draws them, with Magic's extracted capacitance (section 6), the taps
from Magic's netlist. The LNA, the bias block, the output stage and the decode logic are schematics, and the
coils are lumped models. The netlist column says which: extracted where the bench holds only drawn leaves
and kit devices (with the lumped coils), schematic where it holds none, mixed for the whole channel and the
benches that pair a drawn leaf with the bias block or the output stage, model for the Verilog-A channel
and logic for the control block's RTL and routed netlist. The status is signoff's verdict as it prints it.
Corners: tt 1.8 V 27 C; ss_cold 1.62 V -40 C; ss_hot 1.62 V 85 C; ff_cold 1.98 V -40 C.

<!-- run begin -->
The tables below come from the clean-clone run of .ci/run on commit af545ce (exit 0, 2573 s after install on an 8-core machine that other simulations shared for part of the run).
<!-- run end -->

The specification's rows:

<!-- specification begin -->
| row | limit | tt | ss_cold | ss_hot | ff_cold | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|
| every setting's group delay at 4 GHz within 4 ps of the line through that corner's settings 0 and 12 | at most 4 | 1.41 | 1.41 | 2.19 | 1.03 | ps | mixed | met on the schematic |
| group delay of setting 12 less that of setting 0, at 4 GHz: 144 ps within 15% | at least 122.4, at most 165.6 | 146.7 | 145.8 | 154.0 | 137.5 | ps | mixed | met on the schematic |
| worst setting's port-to-port group delay, (max - min) / mean over 3.1 to 4.8 GHz | at most 15 | 7.54 | 7.50 | 9.52 | 6.41 | % | mixed | met on the schematic |
| S21 at 4 GHz, highest less lowest over the 13 settings | at most 1.5 | 0.359 | 0.979 | 1.03 | 0.648 | dB | mixed | met on the schematic |
| standard deviation over fixed-seed mismatch of setting 12 less setting 0 at 4 GHz, at the nominal trim codes | at most 3 | 0.887 |  |  |  | ps | mixed | met on the schematic |
| input reflection, worst over 3.1 to 4.8 GHz and over the 13 settings | at most -10 | -21.04 | -15.96 | -20.71 | -20.59 | dB | mixed | met on the schematic |
| noise figure at 4 GHz on setting 12, estimated from .noise | at most 10 | 16.89 | 15.19 | 17.11 | 16.00 | dB | mixed | missed on the schematic |
| mean supply power from a transient, output buffer excluded | at most 100 | 66.68 |  |  |  | mW | mixed | met on the schematic |
| a Gaussian pulse centred at 4 GHz through every setting lands within 4 ps of the line through settings 0 and 12 | at most 4 | 1.51 |  |  |  | ps | mixed | met on the schematic |
| a Gaussian pulse centred at 4 GHz through the channel lands within 4 ps of each setting's AC group delay | at most 4 | 3.29 | 3.83 | 3.53 | 3.03 | ps | mixed | met on the schematic |
| from a supply ramp, fast and slow, the bias currents reach and stay within 1% of their final values | at most 5 | 0.00 to 0.942 | 0.00 to 0.990 | 0.00 to 0.965 | 0.00 to 0.918 | us | schematic | met on the schematic |
| the constant-gm core's positive loop gain, largest magnitude over 1 kHz to 20 GHz | at most -3 | -7.91 to -7.49 | -7.85 to -6.87 | -7.76 to -7.38 | -8.11 to -7.63 | dB | schematic | met on the schematic |
| the Verilog-A channel model against the transistors, group delay of setting 12 at 4 GHz, same corner and trim | at most 3 | 0.596 | 1.76 | 1.49 | 0.280 | ps | model | met on the schematic |
| failed checks of the self-checking bench around the channel's behavioural model | at most 0 | 0.00 |  |  |  |  | logic | met |
| output bits unknown after reset | at most 0 | 0.00 |  |  |  |  | logic | met |
| routing, DRC and antenna violations of the routed logic | at most 0 | 0.00 |  |  |  |  | logic | met |
| worst setup slack at the slow corner with a 5% derate | at least 0 | 5.78 |  |  |  | ns | logic | met |
| worst hold slack at the fast corner with a 5% derate | at least 0 | 0.393 |  |  |  | ns | logic | met |
| input-referred 1 dB compression at 4 GHz | at least -12 | -32.08 |  |  |  | dBm | mixed | missed on the schematic (stretch) |
| four-channel array gain from the model at 46 degrees with a 48 ps progressive step, worst over 3.1 to 4.8 GHz | at least 5.5, at most 6.5 | 5.75 | 5.69 | 5.64 | 5.69 | dB | model | met on the schematic (stretch) |
<!-- specification end -->

The project's rows, from the design review's findings (doc/design_review.rst):

<!-- project begin -->
| row | limit | tt | ss_cold | ss_hot | ff_cold | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|
| DR16: S21 spread of the trimmed channel in every one of five mismatch samples | at most 1.5 | 0.240 to 0.476 |  |  |  | dB | mixed | met on the schematic |
| DR16: distance from the line of the trimmed channel in every one of five mismatch samples | at most 4 | 1.32 to 1.83 |  |  |  | ps | mixed | met on the schematic |
| DR19: a Gaussian pulse centred at 4 GHz, 10 dB below the input P1dB, lands within 4 ps of the AC group delay of settings 0, 6 and 12 | at most 4 | 3.78 |  |  |  | ps | mixed | met on the schematic |
| DR1: phase of M1's gate against the M2-source node at 3.1 GHz | at most 2 | 0.351 | 0.305 | 0.340 | 0.367 | deg | extracted | met on the schematic |
| DR1: phase of M1's gate against the M2-source node at 4.8 GHz | at most 2 | 0.361 | 0.311 | 0.369 | 0.341 | deg | extracted | met on the schematic |
| DR3: LNA current gain into cell 1 at 4 GHz, gain code 8 | at least 20 | 17.12 | 16.82 | 14.55 | 19.41 | dB | schematic | missed on the schematic |
| DR5, DR12: a cell's three states within 0.1 dB at 4 GHz, nominal ratio word | at most 0.1 | 0.030 | 0.084 | 0.184 | 0.248 | dB | extracted | missed on the schematic |
| DR7: smallest Vds - Vdsat of a cell's signal devices at ratio words 0 and 31 | at least 0 | 0.119 | 0.095 | 0.013 | 0.167 | V | mixed | met on the schematic |
| DR7: smallest Vds - Vdsat of the LNA's devices over every gain code | at least 0 | 0.256 | 0.210 | 0.210 | 0.275 | V | schematic | met on the schematic |
| DR11: loss of a link from a cell's drain node to the next M2 at 4 GHz | at most 0.5 | 2.89 | 2.40 | 4.00 | 2.10 | dB | extracted | missed on the schematic |
| DR11: a link's group delay, (max - min) / mean over 3.1 to 4.8 GHz | at most 4 | 9.16 | 9.42 | 11.11 | 7.24 | % | extracted | missed on the schematic |
| DR17: phase margin of the LNA output's level loop, worst over the 16 gain codes | at least 45 | 74.03 | 63.37 | 79.88 | 70.36 | deg | schematic | met on the schematic |
| DR17: gain margin of the LNA output's level loop, worst over the 16 gain codes | at least 10 | 74.30 | 75.02 | 76.95 | 71.69 | dB | schematic | met on the schematic |
| DR17: phase margin of a cell's dout servo, worst over ratio words 0, 16 and 31 | at least 45 | 56.37 | 66.35 | 69.47 | 50.86 | deg | extracted | met on the schematic |
| DR17: gain margin of a cell's dout servo, worst over ratio words 0, 16 and 31 | at least 10 | 16.08 | 17.46 | 20.86 | 14.34 | dB | extracted | met on the schematic |
| DR14: tap 6, taps 0 to 5, the summing load and the follower as a share of the added output noise, 4 GHz, setting 12 | at most 15 | 11.79 | 13.34 | 14.85 | 9.08 | % | mixed | met on the schematic |
| DR15: the common gm ratio at the nominal word, within 2 % of the all-pass point | at least 1.96, at most 2.04 | 2.00 | 1.99 | 2.02 | 2.02 |  | extracted | met on the schematic |
| DR15, DR22: the state ratio r_k at 3.1 and 4.8 GHz at the nominal word, largest magnitude | at most 0.05 | 0.068 | 0.087 | 0.185 | 0.326 | dB | extracted | missed on the schematic |
| the six cells' mean state ratio at the nominal ratio words, within the production trim's bound | at least -0.25, at most 0.25 | 0.059 | 0.160 | 0.136 | -0.097 | dB | mixed | met on the schematic |
| DR21: smallest Vds - Vdsat of tap 6, its cascode, the follower and its sink, with tap 6 and with tap 0 selected | at least 0 | 0.184 | 0.152 | 0.153 | 0.233 | V | mixed | met on the schematic |
| outputs off their rail at nine samples: load pulses, code moved while load is low, invalid code and tap, reset to setting 0 and tap 6 | at most 0 | 0.00 | 0.00 | 0.00 | 0.00 |  | schematic | met on the schematic |
<!-- project end -->

Each drawn leaf alone (`signoff/core.toml`):

<!-- leaves begin -->
| row | limit | tt | ss_cold | ss_hot | ff_cold | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|
| tap transconductance into the summing load at 4 GHz, extracted | at least 2.6, at most 4.7 | 3.45 | 3.56 | 2.92 | 3.99 | mS | extracted | met |
| a cell's 24 ps state step at 4 GHz, alone between its links, extracted | at least 19, at most 27 | 22.74 | 25.56 | 22.94 | 23.25 | ps | extracted | met |
| terminator's current gain from lin into the summing load at 4 GHz, extracted | at least 0.9, at most 4.5 | 3.08 | 3.23 | 2.04 | 4.01 | dB | extracted | met |
<!-- leaves end -->

The trim's codes at each corner:

<!-- trim begin -->
| corner | ratio words, cells 1 to 6 | gain code | mean state ratio (dB) |
|---|---|---|---|
| tt | 17 16 16 16 16 16 | 8 | 0.059 |
| ss_cold | 16 16 16 16 16 16 | 14 | 0.160 |
| ss_hot | 16 16 16 16 16 16 | 12 | 0.136 |
| ff_cold | 17 16 16 16 16 16 | 3 | -0.097 |
<!-- trim end -->

The gain target, 5.8 dB at setting 12 and 4 GHz, is the lowest gain that the four corners reach at gain
code 14 (`make characterise`). The channel's delay at setting 0 is 431.8 ps at tt. The added noise at tt
splits 5.8 % LNA, 82.4 % cells with their links and 11.8 % output stage: the last cells dominate, because
each drawn link loses 2.1 to 4.0 dB before the next cell adds its own noise. The control block is judged on
its own (logic bench, reset test, OpenROAD flow, transistor-level transient at every corner); the channel
netlist that every channel figure above comes from still holds the bare decode (section 8).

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

Each block's shortest bench ran once, outside CI, at the crossings that the ranges allow (`make crossed`'s
block benches on commit af545ce, with the cell, terminator and taps extracted): ss at 85 C and 1.62 V with
passives low, ss at 85 C and 1.98 V with passives high, ff at 85 C and 1.62 V, ff at -40 C and 1.98 V with
passives high, and sf and fs at 27 C and 1.8 V. Every block worked there: the smallest headroom of a cell
device was 0.020 V and of the LNA 0.134 V (ss, 85 C, passives low), the summing node kept 0.096 V, the
servo's phase margin was at least 51.6 degrees and the LNA loop's 72.7 degrees, the bias started within
1.05 us and its loop gain stayed at most -7.2 dB. One project row missed beyond the locked corners: the
common gm ratio read 1.913 at ss, 85 C with low passives, 2.073 at ff, 85 C, 1.62 V, 2.052 at ff, -40 C
with high passives, 2.069 at sf and 1.943 at fs, against 1.96 to 2.04 (doc/failures.md). The rows already
pending read worst at ss, 85 C with low passives: LNA gain 12.9 dB, state levels 0.41 dB, link loss
4.3 dB and state ratio 0.57 dB; link flatness 12.4 % at ss, 85 C, 1.98 V.

The channel and pulse benches ran once at ss, 1.98 V, 85 C with high passives (corner ss_hot_high of
`bench/crossed.toml`; `signoff sim` on the netlists of commit af545ce, the cells, terminator and taps
extracted). The trim
completes there with a mean state ratio of 0.069 dB, and every delay row holds: full scale 160.3 ps,
distance from the line 1.92 ps, group delay variation 9.65 %, S21 spread 0.58 dB, pulse within 3.08 ps of
the AC group delay and 1.99 ps of the line. S11 reads -23.3 dB, the power 89.8 mW at 1.98 V, and the
noise figure 18.2 dB (signoff/pending).

## 6. Drawn core

The cell, the terminator and the tap are drawn by `layout/core.tcl` from the kit's device generators in
Magic (`make layout`); `signoff/core.toml` holds their DRC (KLayout and Magic), LVS and one row on each
leaf alone. The cell and the terminator are each drawn as sections, one file a section, that the leaf's
assembly sets side by side and joins on third-metal tracks above them. The cell's bias section and input
section are the terminator's too.

| leaf | sections, left to right | size (um) | area (um2) |
|---|---|---|---|
| apcell | bias and trim DAC (apbias), input node with Cc and Cg (apin), common-source half with the state switches (apcore), load legs and servo (apload) | 959.1 x 162.4 | 155718 |
| term | apbias (word tied at code 16), apin with Cg of 22 um units (apterm), tap 6 (termtap) | 705.9 x 104.3 | 73621 |
| tap | one section | 83.6 x 34.3 | 2867 |

Matched devices are interdigitated with dummies at the row ends: M1 with its replica (ABA) and the
cascode with its replica above it, M3 with its four replica units (ABBA), the ib mirrors of the bias
section in one row, the PMOS feed and cascode-bias mirrors, Pdac with Psink and the two legs around the
Pleg1 diode. M2 and its replica each sit in an isolated p-well in one deep n-well, since their bodies are
on their sources, so M1 and M2 are matched by their replicas and not by interdigitation.

The three switch arms of a cell (a 132-finger switch, level resistor and return) are drawn alike, and the
script prints each arm's squares of metal and vias, since the extraction carries no wire resistance. From
`make build` of commit af545ce:

| arm | metal1 | metal2 | metal3 | metal4 | via1 | via2 | via3 |
|---|---|---|---|---|---|---|---|
| state 0 | 14.3 | 1685.8 | 77.8 | 77.8 | 298 | 479 | 1443 |
| state 12 | 14.3 | 1685.7 | 77.8 | 77.8 | 298 | 479 | 1443 |
| state 24 | 14.3 | 1686.3 | 77.8 | 77.8 | 298 | 479 | 1443 |

The cell and the terminator are simulated as Magic draws their transistors, one device a finger with
Magic's junction areas, because the kit's body network is fixed per instance and does not scale with a
merged device's finger count. Each finger takes its schematic device's name with an index (XM1_1, XM1_2,
and so on), so that the benches can probe operating points by name, and fingers of one device with the
same junction areas are one instance with m equal to their count, which ngspice solves as that many
fingers in parallel. Every capacitor of Magic's extraction is kept (`layout/annotate.tcl`, `make
annotate`), together with the junction of each isolated p-well to its deep n-well, which Magic does not
extract; it is taken from the kit's pw2dn diode at node i's reverse bias at tt (1.3 V). signoff checks that
this netlist matches the schematic and holds Magic's capacitance. The tap is simulated from Magic's
netlist. The extracted wiring on the cell's RF nodes (commit af545ce), against the estimates that the
schematic carried before the layout:

| net | extracted wiring (fF) | largest parts | estimate before (fF) |
|---|---|---|---|
| i (M2's source, Cc and Cg bottom plates) | 114, and Cc and Cg fringe 195 and 76 | vss 52, vdd 33 (well junction 30), d2 12.5 | 80 |
| gtap (M1's gate) | 53, and Cg fringe 76 | vss 38, s1 6.4, cd 5.8 | 5 |
| dout | 71 | vss 24.4, vdd 15.9, cd 8.8, d2 4.8 | 10 |
| s1 | 281 | azero 87.9, a12 87.9, vss 39.2, cd 19.1, g12 19.0 | 5 |
| s2 | 132 | a24 87.9, g24 19.0, vss 18.4 | 5 |

The link coil (3.22 nH), the state sections (0.286 and 0.132 nH), the level resistors and the cell's Cg
(four 15 um units; the terminator's four 22 um units) are set on these loads and the drawn fingers.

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

`signoff/pending` lists every row that is not met, with its measured figure and reason, and every part
that is not done. The noise figure misses by 5.2 to 7.1 dB on the drawn cells after four recorded attempts
on the schematic, and the project rows on the LNA's current gain, the state levels, the state ratio and the
link loss and flatness stand with their recorded attempts (doc/failures.md, and `out_of_reach` in
`signoff/tobttd.toml`). The control block is not yet instanced in the channel: with the kit's latch cells
in the channel netlist, ngspice's noise analysis reports a wrong gain, traced to the kit's
special_pfet_01v8_hvt devices, which the cell netlists give no drain or source squares (doc/failures.md).
The whole of `.ci/run` on a clean clone of commit af545ce took 2573 s after install on 8 cores, which other
simulations shared for its first 12 and last 5 minutes; earlier designs' runs on an otherwise idle machine
took 1631 to 1854 s. The pulse bench's 13 transients at each corner, the trims of the fifteen trimmed runs
and one mismatch sample whose operating points fall back to gmin stepping take most of it.
