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
 bias: constant-gm core (K = 8) on the external RREF, start-up, 16 mirrored 50 uA outputs
 logic: code[3:0], tap[2:0] --> delay_decode --> d12[5:0], d24[5:0], sel[6:0]
```

A link is the drain node's capacitance, a series coil and the coupling capacitor into the next cell's
common-gate input. The coils are lumped models with a Q of 10 at 4 GHz and sit outside the drawn core.
Tap 6 is the terminator's M1 position made into a transconductor, so the delay tap has an M1's gm; taps 0
to 5 are small and serve test access. The follower is AC-coupled from the summing node, so its operating
point does not move with the selected tap.

## 2. Results

The table below holds every row of the specification and the project's rows at every corner. The figures
come from `signoff sim signoff/tobttd.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold` runs of commit
RESULTS_COMMIT, after the production trim at each corner unless the row says otherwise. The cells, the
terminator, the LNA, the bias block and the output stage are schematics; the taps 0 to 5 are simulated from
their drawn and extracted layout. The whole sign-off of `.ci/run` on a clean clone of the same commit ended
CI_VERDICT; every failure stands in `signoff/pending`. Corners: tt 1.8 V 27 C; ss_cold 1.62 V -40 C;
ss_hot 1.62 V 85 C; ff_cold 1.98 V -40 C.

| row (bench) | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| delay line, worst distance from the line (channel) | <= 4 ps | 0.51 | 0.70 | 0.65 | 0.72 | met |
| full scale, setting 12 less 0 (channel) | 122.4 to 165.6 ps | 140.1 | 137.7 | 140.2 | 136.8 | met |
| group delay variation, worst setting (channel) | <= 15 % | 2.6 | 3.2 | 3.2 | 2.2 | met |
| S21 spread over 13 settings (channel) | <= 1.5 dB | 0.41 | 0.89 | 1.06 | 0.94 | met |
| S11, worst over band and settings (channel) | <= -10 dB | -21.1 | -16.0 | -20.8 | -20.6 | met |
| NF at 4 GHz, setting 12, 290 K source (channel, .noise) | <= 10 dB | 12.0 | 10.9 | 12.3 | 11.1 | missed |
| power, buffer excluded (channel) | <= 100 mW | 65.4 | | | | met |
| pulse through every setting, distance from the line (pulse) | <= 4 ps | PULSE_INL | | | | PULSE_INL_STATUS |
| pulse against AC group delay (pulse) | <= 4 ps | PULSE_TT | PULSE_SC | PULSE_SH | PULSE_FC | PULSE_STATUS |
| sigma of full scale before trim, 30 samples (untrimmed) | <= 3 ps | SIGMA | | | | SIGMA_STATUS |
| bias start-up after a 1 us and a 100 us ramp (startup) | <= 5 us | 1.06 | 1.09 | 1.09 | 1.04 | met |
| bias loop gain, Cx 2 to 50 pF on rref (bias_loop) | <= -3 dB | -7.7 | -7.1 | -7.6 | -7.9 | met |
| input P1dB at 4 GHz (p1db, stretch) | >= -12 dBm | P1DB | | | | missed, stretch |

The project's rows come from the design review's findings (doc/design_review.rst); they are printed and
judged like the specification's.

| project row (bench) | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| output stage's share of the added noise (channel) | <= 15 % | 7.2 | 7.7 | 8.8 | 5.4 | met |
| common gm ratio at the nominal word (apcell_ac) | 1.96 to 2.04 | 2.005 | 2.005 | 2.031 | 2.023 | met |
| state ratio r_k at the nominal word (apcell_ac) | <= 0.05 dB | 0.03 | MISS_SC | MISS_SH | 0.33 | missed |
| trimmed S21 spread, 5 mismatch samples (channel) | <= 1.5 dB | MC_SPREAD | | | | MC_SPREAD_STATUS |
| trimmed line, 5 mismatch samples (channel) | <= 4 ps | MC_INL | | | | MC_INL_STATUS |
| headroom of tap 6, follower and sink, tap 6 or tap 0 on (sum_op) | >= 0 V | 0.18 | 0.15 | 0.15 | 0.23 | met |
| servo phase margin, words 0, 16, 31 (servo_loop) | >= 45 deg | SERVO_PM | | | | met |
| LNA level loop phase margin, 16 codes (lna_loop) | >= 45 deg | 74.6 | 64.0 | 80.4 | 71.0 | met |
| pulse 10 dB below input P1dB, settings 0, 6, 12 (pulse_level) | <= 4 ps | PLEVEL | | | | PLEVEL_STATUS |
| link loss at 4 GHz (link_ac) | <= 0.5 dB | LINK | | | | missed |
| LNA current gain at code 8 (lna_ac) | >= 20 dB | 17.0 | 16.7 | 14.3 | 19.3 | missed |

The trim's gain codes were 9, 14, 13 and 5 at tt, ss_cold, ss_hot and ff_cold, and every ratio word stayed
at 16 at the corners, which carry no mismatch. The gain target, 13.0 dB at setting 12 and 4 GHz, is the
lowest gain that the four corners reach at gain code 14 (`make characterise`). The channel's delay at
setting 0 is 421.5 ps at tt. The added noise at tt splits 18.6 % LNA, 74.2 % cells with their links and
7.2 % output stage; cell 6 alone makes about a fifth of the output noise.

## 3. Set-up and use

Two commands do all set-up and use on a fresh machine of this project's kind (Debian with the EDA tools of
the `chip` image and the sky130A kit at `$PDK_ROOT`):

| command | what it does |
|---|---|
| `make channel` | the main job: builds the decode logic and the drawn taps, and runs the channel bench (trim, then every channel figure) at the typical corner |
| `make test` | builds and runs every test: the measurements, the loop margins, the trim, and the decode logic in Icarus |

Other targets are `make bench BENCH=pulse CORNER=ss_hot` for one bench at one corner, `make characterise`
for the trim's targets at the four corners (it rewrites `trim/constants.tcl`), `make crossed` for the
blocks' short benches at the crossed corners, `make plot` for the layout picture, and `make signoff` for
the whole sign-off.

## 4. Tools

`signoff` is required. It is the project's sign-off: it runs every bench at every corner of
`signoff/tobttd.toml`, holds each figure to the specification, and for the drawn core (`signoff/core.toml`)
runs DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure stands in `signoff/pending`. The other tools are ngspice 45, Magic, KLayout, Yosys with read_slang,
Icarus Verilog, Tcl 8.6 and GNU make. `.ci/run` installs Tcl and make from Debian's packages, and Debian's
ngspice, Icarus Verilog and Yosys where the machine has none.

## 5. Crossed corners

Each block's shortest bench ran once, outside CI, at the crossings that the ranges allow (`make crossed`,
schematic): ss at 85 C and 1.62 V with passives low, ff at 85 C and 1.62 V, ff at -40 C and 1.98 V with
passives high, and sf and fs at 27 C and 1.8 V. CROSSED_RESULT

## 6. Repository

| folder | contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block (coil, lna, apcell, term, tap, sumbuf, bias) and the channel netlist |
| `layout/` | the Magic script that draws the core's leaves (the tap so far) and the layout plot |
| `rtl/` | the delay decode in SystemVerilog |
| `flow/` | its Yosys script and the netlist writer, which checks every cell's pins against the kit |
| `measure/` | group delay, line fit, flatness, noise figure, pulse arrival, compression and loop margins |
| `trim/` | the production trim, its ngspice pipe and its characterised targets |
| `bench/` | block decks, the channel's Tcl benches and the crossed-corner configuration |
| `signoff/` | the sign-off configurations, the specification's locked limits, the pending list |
| `tests/` | the test runner, test suites, test cases, planted faults and the logic bench |
| `doc/` | design review findings, design failures, the tap's layout |

## 7. Status

`signoff/pending` lists every row that is not met yet, with its measured figure and reason, and every part
of the specification that is not built yet: the Verilog-A model, the registered control block and its flow,
the cells and terminator of the drawn core, two of the planted faults and the datasheet. The noise figure
misses by 0.9 to 2.3 dB after three recorded attempts (doc/failures.md).
