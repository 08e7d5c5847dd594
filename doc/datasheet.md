# tobttd: trimmed true-time-delay receive channel, 3.1 to 4.8 GHz, SKY130

## 1. Description

tobttd is one receive channel of an impulse ultra-wideband radar array for the 3.1 to 4.8 GHz band. It
delays its input by 0 to 144 ps in 13 settings of 12 ps. Four channels at 2 cm spacing, set to progressive
steps of 12 to 48 ps, steer the beam from 10.4 to 46 degrees.

The delay comes from six first-order active all-pass cells. Each is a common-source and common-gate pair
whose common-gate device sees a degeneration coil in three switched states (0, 12 or 24 ps). With
gm1 = 2 gm2 and gm2 RL = 1 its pole and zero mirror each other, so its gain is flat while its delay is
2 Ls gm1. A production trim at each corner sets each cell's gm ratio from amplitudes alone and then the
channel's gain through the LNA's current. A summing load takes the current of one of seven taps, and a
source follower drives 50 ohm.

The block diagram below shows the signal path.

```
 rfin -+- LNA: common-gate input, peaked load, two gm stages, 4-bit gain steering ==> link
       Lin (shunt coil to vss)                                             |
   [cell 1] ==link==> [cell 2] ==> ... ==> [cell 6] ==link==> [terminator + tap 6]
     |gate      |gate                |gate                       |  (the delay tap)
   tap 0      tap 1       ...      tap 5                         |
     +----------+-------- summing load ---------------------------+--C--> source follower --> rfout
 bias: constant-gm core on the outside RREF with start-up, mirrored to every block
 control: code[3:0], tap[2:0] --> decode --> d12[5:0], d24[5:0], sel[6:0]
```

The coils are lumped models with a Q of 10 at 4 GHz and stay outside the drawn core. The six cells, the
terminator with tap 6 and the taps are drawn in Magic and simulated from their extraction, one device a
drawn finger; the LNA, the bias block, the output stage and the decode are schematics.

## 2. Pins

The channel's pins are listed below. Every control pin is a static CMOS level (0 or vdd) during operation.

| pin | direction | width | description |
|---|---|---|---|
| `rfin` | input | 1 | RF input, 50 ohm, DC-coupled to the LNA's common-gate input and its outside shunt coil |
| `rfout` | output | 1 | RF output of the source follower, to a 50 ohm load through an outside DC block |
| `rref` | analog | 1 | reference resistor RREF to vss for the constant-gm bias |
| `code` | input | 4 | delay setting, 0 to 12 (13 to 15 read as 0 and assert `err`) |
| `tap` | input | 3 | tap select, 6 in the delay mode, 0 to 5 for test access (7 reads as 6) |
| `g` | input | 4 | LNA gain trim code, nominal 8 |
| `r1` to `r6` | input | 5 each | ratio trim word of cells 1 to 6, nominal 16 |
| `vdd` | supply | 1 | LNA, cells, taps, bias and logic |
| `vddbuf` | supply | 1 | output buffer |
| `vss` | supply | 1 | ground |

The control block tobttd_ctrl latches `code` and `tap`. Its latches are transparent while `load` is high and
hold from its falling edge, and `rst_n` low clears them to setting 0 on tap 6. An invalid setting or tap
decodes as setting 0 or tap 6 and asserts `err`. The trim words run from their pins straight to the DACs.
The control block is verified on its own (section 4) and is not yet instanced in the channel's netlist,
which still holds its bare decode (the open item `control_in_channel` of signoff/pending), so the two pins
below are the block's and not yet the channel's.

| pin | direction | width | description |
|---|---|---|---|
| `load` | input | 1 | latch enable, transparent while high; code and tap stable from 16 ns before its falling edge to 1 ns after, pulse at least 10 ns |
| `rst_n` | input | 1 | asynchronous reset, active low |
| `err` | output | 1 | latched setting or tap invalid |

## 3. Operating conditions

The channel is specified over the conditions below.

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply vdd and vddbuf | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference resistor RREF, rref to vss, off chip | | 4.42 | | kohm |
| capacitance on rref (pad and board) | | 2 | 50 | pF |
| source and load impedance | | 50 | | ohm |
| band | 3.1 | | 4.8 | GHz |

The corners of the characteristics below are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C) and ff_cold (1.98 V, -40 C), each with the kit's process corner of the same name.

## 4. Electrical characteristics

<!-- run begin -->
The tables below come from the clean-clone run of .ci/run on commit af545ce (exit 0, 2573 s after install on an 8-core machine that other simulations shared for part of the run).
<!-- run end -->
Every figure is taken after the production trim at its corner unless the row says otherwise. The netlist
column says what ran: extracted where the bench holds only drawn leaves, kit devices and the lumped coils;
mixed where the drawn leaves ran from their extraction beside the schematic LNA, bias block, output stage
and control block; schematic where no drawn leaf takes part; model for the Verilog-A channel; logic for the
control block's RTL and its routed netlist. The status column is the sign-off command's own verdict, which
calls a configuration that holds undrawn blocks "schematic" whatever its drawn leaves ran from. Where a
corner holds several values (mismatch samples, sweeps), the cell gives their range.

The specification's rows are listed first. Its two pulse rows send a 4 GHz carrier under a Gaussian
envelope with a sigma of 0.3 ns, at 0.2 mV peak from a 50 ohm source, which is small signal. The arrival is
read as the shift of the energy centroid from the source record to the load record, both passed through the
same zero-phase 3.1 to 4.8 GHz filter. The rows hold for a small-signal pulse read that way. Read at the
envelope peak instead, or sent at a few millivolts, the pulse lands more than 4 ps after the AC group delay.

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

The project's own rows hold the design review's findings (doc/design_review.rst).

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

Each drawn leaf is also held alone, on its extraction.

<!-- leaves begin -->
| row | limit | tt | ss_cold | ss_hot | ff_cold | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|
| tap transconductance into the summing load at 4 GHz, extracted | at least 2.6, at most 4.7 | 3.45 | 3.56 | 2.92 | 3.99 | mS | extracted | met |
| a cell's 24 ps state step at 4 GHz, alone between its links, extracted | at least 19, at most 27 | 22.74 | 25.56 | 22.94 | 23.25 | ps | extracted | met |
| terminator's current gain from lin into the summing load at 4 GHz, extracted | at least 0.9, at most 4.5 | 3.08 | 3.23 | 2.04 | 4.01 | dB | extracted | met |
<!-- leaves end -->

## 5. Trim

The trim uses amplitudes only, as a tester would measure them, and runs at each corner before any figure is
taken. For each cell k it reads the state ratio r_k, the channel's |S21| at setting 2k over that at setting
2k - 2 at 3.1 and 4.8 GHz, on the delay tap. That ratio holds cell k alone. Each cell's 5-bit ratio word is
searched so that r_k meets the mean of the six cells' ratios at the nominal word (16), which removes the
cells' mismatch and leaves the common gm ratio to the bias. The trim fails when a word lands more than four
codes from 16, or when the six cells' mean ratio lies beyond 0.25 dB (a common error that no word can mend).
The 4-bit gain code is then searched so that |S21| at setting 12 and 4 GHz meets the target of 5.8 dB.

The codes found at each corner are listed below.

<!-- trim begin -->
| corner | ratio words, cells 1 to 6 | gain code | mean state ratio (dB) |
|---|---|---|---|
| tt | 17 16 16 16 16 16 | 8 | 0.059 |
| ss_cold | 16 16 16 16 16 16 | 14 | 0.160 |
| ss_hot | 16 16 16 16 16 16 | 12 | 0.136 |
| ff_cold | 17 16 16 16 16 16 | 3 | -0.097 |
<!-- trim end -->

## 6. Typical curves

The curves below come from one run of `make curves` (commit 2ce8b06) at tt on the extracted cells beside the schematic LNA,
bias block, output stage and decode (the same netlist as the channel bench in CI). The generator is
`plot/curves.tcl`, which reads the tables that the channel and pulse benches write into their run folders.

![S21 of the 13 settings](s21.png)

![Group delay of the 13 settings](group_delay.png)

Every setting shares the same tilt of S21 over the band, so the spread between settings stays small at
every frequency. The group delay of each setting varies by 2.4 to 7.5 % over the band at tt, most at setting 12,
whose six 24 ps sections rise in delay toward 4.8 GHz.

![Pulse arrival against setting](pulse_arrival.png)

The pulse is the burst of the pulse rows of section 4: a 4 GHz carrier under a Gaussian envelope with a
sigma of 0.3 ns, 0.2 mV peak from 50 ohm, its arrival read as the shift of the energy centroid through the
same zero-phase 3.1 to 4.8 GHz filter at source and load. It lands 2.5 to 3.3 ps after each setting's AC
group delay. The offset grows by 0.8 ps from setting 0 to setting 12, so the pulses lie on the line through
settings 0 and 12 within 1.5 ps. These figures hold for a small-signal pulse. Read at the envelope peak, or
sent at a few millivolts, the pulse lands more than 4 ps late.

![Noise figure at setting 12](noise_figure.png)

![S11 of settings 0 and 12](s11.png)

The layout of the drawn leaves is shown below (`make plot`). The cell is 959.1 by 162.4 um, the terminator
with tap 6 is 705.9 by 104.3 um and a tap is 83.6 by 34.3 um.

![All-pass cell](apcell_layout.png)

![Terminator with tap 6](term_layout.png)

![Tap](tap_layout.png)

The beam pattern below comes from the Verilog-A channel model (model/tobttd_channel.va) fitted at tt to
the block runs of the model bench, four channels at settings 12, 8, 4 and 0 with 2 cm spacing, element 1
the first to receive at +46 degrees (`make curves-beam` on commit c2cb18c, model/plot_beam.tcl). The array gain is
|sum H_n exp(-j w tau_n)|^2 / sum |H_n|^2, so 6.02 dB is the coherent sum of four equal channels.

![Beam pattern of four channels at a 48 ps step](beam_pattern.png)

The fitted values of the main parameters at tt are listed below (model bench at tt, in the same run as
section 4; the cell rows are those of cell 2, whose ratio word is 16, as are those of cells 3 to 6). The
sections of tap 6 and the follower fit a pole and a zero that cancel below the band, so only their gain at
4 GHz is given.

| parameter | value | from |
|---|---|---|
| LNA transconductance at 4 GHz | 0.140 S | LNA into link 1 |
| LNA sections, poles and zeros | 2.64 and 4.72 GHz, 2.83 and 11.1 GHz | LNA into link 1 |
| LNA output node | 1.36 mS, 148 fF | LNA into link 1 |
| link coil and its series resistance | 3.22 nH, 8.1 ohm | coil model |
| cell transconductance at 4 GHz, states 0, 12, 24 ps | -9.51, -9.57, -9.61 mS | cell in each state |
| cell pole, states 0, 12, 24 ps | 6.60, 7.23, 8.76 GHz | cell in each state |
| cell input node, states 0, 12, 24 ps | 4.38, 7.47, 7.63 mS with 397, 386, 361 fF | cell in each state |
| terminator input node | 6.03 mS, 385 fF | terminator with tap 6 |
| tap 6 transconductance at 4 GHz | -19.7 mS | terminator with tap 6 |
| summing load at 4 GHz | 134 ohm | terminator with tap 6 |
| follower gain at 4 GHz, open circuit | 1.17 | terminator with tap 6 |

The model holds the LNA as two second-order sections, each link as its coil between the drain node and the
next cell's input node, each cell and state as a second-order section with the loading of its input node in
that state, the terminator with tap 6, the summing node and the follower. Every parameter is fitted at the
corner from AC runs of the blocks at the codes that the trim found there; none is typed in.

## 7. Comparison

The table below sets the channel beside the receiver of "A 250-ps Integrated Ultra-Wideband Timed Array
Beamforming Receiver in 0.18 um CMOS" (Table I of that paper, simulated figures), from which this IP starts.
The figures of this IP are those of section 4 at tt.

| parameter | 250 ps receiver, 0.18 um CMOS | tobttd, SKY130 |
|---|---|---|
| band (GHz) | 3.1 to 10.6 | 3.1 to 4.8 |
| delay range (ps) | 100 to 250 | 0 to 144 in 13 settings |
| delay resolution (ps) | 12 | 12 |
| delay variation over the band (%) | 8 | 7.5 (worst setting) |
| gain (dB) | 3.6 to -35 | 5.3 to 5.7 at 4 GHz over the settings |
| noise figure (dB) | 14.3 (average) | 16.9 at 4 GHz, setting 12 |
| input P1dB (dBm) | -9.9 (average) | -32.1 at 4 GHz, setting 12 |
| supply (V) | 1.8 | 1.8 |
| power (mW) | 58 | 66.7, buffer excluded |

Both use the same cell, a common-source and common-gate all-pass with switched degeneration. This IP
trims each cell's gm ratio at every corner from amplitudes and holds the delay flat within its narrower
band, at the cost of the noise figure, which the losses of its drawn links set (signoff/pending).
