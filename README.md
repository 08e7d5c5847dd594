# tobttd

tobttd is a trimmed true-time-delay receive channel on SKY130 for the 3.1 to 4.8 GHz band of an impulse
ultra-wideband radar. It delays its 50 ohm input by 0 to 144 ps in 13 steps of 12 ps, so that four channels
at 2 cm spacing steer a beam from 10.4 to 46 degrees. The delay comes from six first-order active all-pass
cells, each a common-source/common-gate pair whose source-degeneration coil is switched in 12 or 24 ps
sections. Every setting runs through all six cells, so the stage delay set by parasitics cancels between
settings. A production trim that uses only amplitudes sets each cell's gm ratio and the channel gain at
every corner.

## 1. Block diagram

```
 RFIN -+- LNA: CG input, peaked load, two gm stages, 4-bit gain current ==> link
       Lin                                                                  |
   [cell 1] ==link==> [cell 2] ==> ... ==> [cell 6] ==link==> [terminator]
     |gate      |gate                |gate             |gate
   tap 0      tap 1       ...      tap 5             tap 6     (one on, into SUM)
     +----------+---------- SUM (RLsum) --------------+----> source follower --> RFOUT
 bias: constant-gm core (K = 8) on the external RREF, start-up, 16 mirrored 50 uA outputs
 logic: code[3:0], tap[2:0] --> delay_decode --> d12[5:0], d24[5:0], sel[6:0]
```

A link is the drain node's capacitance, a series coil and the coupling capacitor into the next cell's
common-gate input. The coils are lumped models with a Q of 10 at 4 GHz and sit outside the drawn core.

## 2. Results

Every figure below comes from the `signoff run signoff/tobttd.toml` of `.ci/run` on a clean clone of
commit 38ca20e, on the schematic (no layout is drawn yet), after the production trim at each corner unless
the row says otherwise. That run ended SIGNOFF OPEN: every failure stands in `signoff/pending`. Corners: tt 1.8 V 27 C; ss_cold 1.62 V -40 C; ss_hot 1.62 V 85 C; ff_cold 1.98 V -40 C.

| row (bench) | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| delay line, worst distance from the line (channel) | <= 4 ps | 0.33 | 0.36 | 0.58 | 0.54 | met |
| full scale, setting 12 less 0 (channel) | 122.4 to 165.6 ps | 154.2 | 160.1 | 155.3 | 148.2 | met |
| group delay variation, worst setting (channel) | <= 15 % | 5.4 | 5.6 | 6.6 | 3.8 | met |
| S21 spread over 13 settings (channel) | <= 1.5 dB | 0.54 | 2.27 | 0.40 | 1.17 | missed at ss_cold |
| S11, worst over band and settings (channel) | <= -10 dB | -20.7 | -16.0 | -20.3 | -20.7 | met |
| NF at 4 GHz, setting 12, 290 K source (channel, .noise) | <= 10 dB | 19.2 | 17.8 | 20.0 | 17.4 | missed |
| power, buffer excluded (channel) | <= 100 mW | 56.0 | | | | met |
| pulse through every setting, distance from the line (pulse) | <= 4 ps | 0.32 | | | | met |
| pulse against AC group delay (pulse) | <= 4 ps | 1.62 | 2.70 | 2.01 | 2.31 | met |
| sigma of full scale before trim, 30 samples (untrimmed) | <= 3 ps | 1.97 | | | | met |
| bias start-up after a 1 us and a 100 us ramp (startup) | <= 5 us | 1.06 | 1.09 | 1.09 | 1.04 | met |
| bias loop gain, Cx 2 to 50 pF on rref (bias_loop) | <= -3 dB | -7.7 | -7.1 | -7.6 | -7.9 | met |
| input P1dB at 4 GHz (p1db, stretch) | >= -12 dBm | -29.0 | | | | missed, stretch |

The trim's gain codes were 2, 14, 5 and 6 at tt, ss_cold, ss_hot and ff_cold; every ratio word stayed at
16, as the schematic runs carry no mismatch. The channel's delay at setting 0 is 400.7 ps at tt, and one
bypassed cell with its link delays 38.8 ps and loses 1.83 dB at 4 GHz (bench apcell_ac, tt).

## 3. Set-up and use

Two commands do all set-up and use on a fresh machine of this project's kind (Debian with the EDA tools of
the `chip` image and the sky130A kit at `$PDK_ROOT`):

| command | what it does |
|---|---|
| `make channel` | the main job: builds the decode logic and runs the channel bench (trim, then every channel figure) at the typical corner |
| `make test` | builds and runs every test: the measurements, the trim, and the decode logic in Icarus |

Other targets are `make bench BENCH=pulse CORNER=ss_hot` for one bench at one corner, `make characterise`
for the trim's targets (it rewrites `trim/constants.tcl`), and `make signoff` for the whole sign-off.

## 4. Tools

`signoff` is required. It is the project's sign-off: it runs every bench at every corner of
`signoff/tobttd.toml` and holds each figure to the specification. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`. The other tools are ngspice 45,
Yosys with read_slang, Icarus Verilog, Tcl 8.6 and GNU make. `.ci/run` installs Tcl and make from Debian's
packages, and Debian's ngspice, Icarus Verilog and Yosys where the machine has none.

## 5. Repository

| folder | contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block (coil, lna, apcell, term, tap, sumbuf, bias) and the channel netlist |
| `rtl/` | the delay decode in SystemVerilog |
| `flow/` | its Yosys script and the netlist writer, which checks every cell's pins against the kit |
| `measure/` | group delay, line fit, flatness, noise figure, pulse delay and compression |
| `trim/` | the production trim, its ngspice pipe and its characterised targets |
| `bench/` | block decks and the channel's Tcl benches |
| `signoff/` | the sign-off configuration, the specification's locked limits, the pending list |
| `tests/` | the test runner, test suites and the logic bench |
| `doc/` | design review findings, design failures |

## 6. Status

`signoff/pending` lists every row that is not met yet, with its measured figure and reason, and every part
of the specification that is not built yet: the Verilog-A model, the registered control block and its flow,
the drawn core and the planted faults.
