# tobttd design notes

These notes hold the reasons behind the blocks that are too long to sit beside the devices. Each block's
netlist keeps its short per-device reasons; the figures named here come from the benches in `bench/`, on
the schematic.

## 1. LNA

The LNA is a common-gate input stage followed by two transconductors. The Rlna node carries Mo1's gate, so
one transconductor reaches a current gain of about fT/f at 4 GHz whatever Rlna is. A load tuned to 4 GHz
(Lpk across the node, Q about 2, 300 to 400 ohm) lifts that by the Q, but its group delay then moves by 30 to
60 ps over 3.1 to 4.8 GHz, and a mirror output keeps the same fT/f bound. A small Mo1 on the peaked node and
an RC node before Mo2 give the gain for about 1.5 mA more. Lpk peaks the Rlna node near the top of the band,
so its rising delay cancels the falling delay of the RC node. Rlna in series with Lpk and Rp across the node
damp it in opposite senses, so its Q moves little with the poly resistors' corner.

Min's source reaches vss only through the outside input coil, whose series resistance degenerates Min's
mirror: Min runs at about 1.5 mA, not 48 x 50 uA. The same coil tunes out Min's input capacitance.

The gain code steers current rather than setting it. Both transconductors run at a fixed current, and the
code picks how many identical cascode fingers pass their share of the signal current on and how many dump
it to vdd. A current DAC on Mo moved the gain only 5 dB for 2.3 times the current, because gm goes as about
the square root of the current and Mo leaves saturation at the top; a steered share is a ratio of like
fingers and so the same at every corner. Steering after gm adds little noise, because the dumped share takes
its own noise with it, and the pass fingers have the width of one plain cascode, so out carries no more
capacitance than before.

The code's MSB acts on the first stage. A share linear in a 4-bit code, (a + code) / (a + 15), spans
20 log((a + 15) / a) with a first step of 20 log((a + 1) / a), so 12 dB and steps under 1.5 dB cannot both
hold. Bits g2 to g0 steer Mo2's current into out, (8 + code) of 15 units, and g3 steers Mo1's current into
the RB node, 16 or 7 of 16 units. The two shares multiply, and the gain in dB is nearly linear in the code,
with code 8 near the middle. Codes 0 to 7 pass less of the first stage, so Mo2's and RB's noise weigh more
there; those codes serve the fast corners, where the gain is high.

## 2. Bias

The bias block is a beta multiplier with K = 8: M1 (one unit, diode) and M2 (eight units, its source on the
rref pin) share a gate, and the PMOS pair M3 and M4 forces equal currents, so the gm of a unit follows
1/RREF. The NMOS units run in moderate inversion. gm*RREF is flat in weak inversion (ln 8 = 2.1) and in
strong inversion (1.3), and the inversion level moves with temperature, so a strongly inverted core drifts
about 7 % over the corners; here it is 1.73, +/-3 %. RREF = 4.42 kOhm gives 25 uA in the core and 50 uA an
output at tt. Fifteen PMOS outputs share the core's PMOS gate g, each two M4 units.

The outputs' gates (about 42 pF) and the MOS capacitor CP sit on g and make the dominant pole. Capacitance on
the pin shorts RREF at high frequency and lifts the loop gain toward gm2/gm1; the pole brings it down first,
so |T| stays at its DC value (-7 to -8 dB) for up to 50 pF on the pin (bench bias_loop).

Start-up is a power-on kick into the core's diode node, ended by the running core itself; it draws no current
once the core runs (bench startup).
