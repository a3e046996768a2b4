Design failures
===============

Each entry is a failure met while designing the front end, with its cause and
the fix that is now in the circuit. Figures of a failure come from `signoff sim`
runs of the bench named, on the circuit as it then was. Figures after a fix are
those of `signoff run signoff/frontend.toml` on the schematic, and of the
response bench at tt for the LNA alone.

Cascode replica above the supply
--------------------------------

The first bias stacked two diode-connected replicas of M1 and M2, so that
bias_cascode sat at two gate-source voltages. With nfet_01v8 at 0.15 um and
the LNA's current density, one Vgs is 0.85 V at tt and 0.90 V at ss_cold, and
the stack needed 1.73 V at tt and 1.86 V at ss_cold, above the 1.7 V supply.

Fix: the replica is a cascoded diode. M1r takes its gate from M2r's drain, and
M2r's gate is bias_cascode, which a separate leg sets with a diode and an IR
drop. Node B then sits at about 0.55 V and M1r sees the same drain voltage as
M1, so the mirror ratio still holds at every corner.

Three-finger replica rejected by the model
------------------------------------------

A replica of 3 fingers (w=6, nf=3) stops ngspice with "u0 at current
temperature is not positive". Devices of 1 and 2 fingers do run, but carry
10 to 20 % less current per micron than the 96-finger M1 at the same bias.

Fix: the replicas have 4 fingers of 2 um, which carry the same current density
as M1, and the ratio is 24.

Notch zero above the image
--------------------------

In the first cut the series zero of L2 and C_eq fell at 1.92 GHz instead of
1.84 GHz, because M3's drain and the notch wiring were smaller than estimated.
The parallel pole then sat off 2.44 GHz, a third of M1's current was lost in
the tank, the LNA gave 15.8 dB and the noise figure at tt was 4.1 dB, with the
notch coil's loss alone costing 0.6 dB.

Fix: L2 is 2.7 nH (x = 1.48) and C3 and C_B were sized in the full front end,
with the zero placed just below the image. The response bench puts it at
1.79 GHz, the LNA gives 18.1 dB, and the noise figure at tt is 3.0 dB.

Image rejection lost in low gain
--------------------------------

With M3 sized as a hard short (300 um, 11 ohm on), low gain shorted C3, so the
zero vanished and L2 resonated with C_par near 1.7 GHz. Node B then favoured
the image by about 5 dB, and the low-gain image rejection was 12.5 dB at tt,
against 26 dB in high gain. The conversion bench had only measured the image in
high gain.

Fix: M3 is 60 um, about 55 ohm on, which is well above C3's reactance at
1.84 GHz, so the notch survives in low gain while M3 still carries M1's whole
current with a drop of about 0.2 V. The conversion bench now measures the
image in both modes and reports the lower rejection. Low-gain rejection is
23.9 dB at tt.

M1 without current on the return to high gain
---------------------------------------------

The first mode branch drove M3 and the cascode-gate switch from the pin
inverter alone. On the return to high gain M3 turned off within about 10 ns,
while M2's gate took 350 ns to recharge through its series resistor. Neither
device conducted, node B fell to 0 V, and M1 carried no current for about
300 ns at tt and 450 ns at ss_cold. The DC sweep of the pin could not show it.

Fix: an interlock. M3 is released only when high gain is asked for and M2's
gate has come back up (a NAND of high_gain and cascode_gate), and M2's gate is
pulled down only once M3's gate is low (a NOR of high_gain and m3_gate). M3's
gate now moves with a 45 ns time constant, so node B does not ring below M1's
saturation when M3 lets go, and M2's gate bypass is 1 pF fed through 60 kohm.
The mode_switch bench reports the least 10 ns mean of M1's current during both
changes as a share of its high-gain value.

Switch starved by its pass device
---------------------------------

The switch fed M2's gate through a pfet alone. A pfet cannot pull its drain
much below its threshold, so while M2's gate was low the pfet held 0.7 V and
only 6 uA reached the 2 pF bypass instead of 16 uA. Recovery then took most of
the 1 us budget.

Fix: a transmission gate. The nfet carries the recharge from 0 V and the pfet,
in its own n-well tied to its source, takes the gate up to bias_cascode.

Logic nodes kicked above the supply
-----------------------------------

The pin inverter's 0.4 ns edge coupled through gate-drain overlap into nodes
that are held weakly, and the fast pull-down of M2's gate kicked the NAND's
inner node below ground. The worst device saw 2.05 V at ff_cold against the
1.95 V limit.

Fix: the pin inverter has 0.5 um channels and a 0.14 pF MIM on its output, the
NOR output has a 50 fF MIM, and the NAND's cascode_gate device sits on top of
its stack. The worst device now sees 1.94 V at ff_cold, which is the 1.9 V
supply and the pin's own overshoot.

bias_cascode droop on recharge
------------------------------

Recharging M2's gate draws about 16 uA from bias_cascode, whose leg of 50 uA
had about 14 kohm of impedance, so the level sagged by 150 mV.

Fix: the leg runs at 100 uA with half the resistor and twice the diode, and its
bypass is 5 pF.

Release comparator without headroom
-----------------------------------

The first comparator that referred M3's release to bias_cascode was an NMOS
pair with a PMOS current mirror. pfet_01v8 needs about 1.2 V of gate-source
voltage at 5 uA, so the mirror's diode node sat at 0.58 V while the pair's
sources sat at 0.53 V. The pair ran in triode and the output read "not ready"
in high gain at ss_hot and ss_cold, so M3 stayed on. A PMOS common-source
second stage failed the same way, because the first stage only fell to 0.55 to
0.77 V.

Fix: the reference side of the pair drains to vdd and the cascode_gate side has
a 4 uA PMOS current source from the bias mirror, against a 10 uA tail. The
pair is 1 um by 2 um, so its output falls to about 0.5 V, and an inverter with
a long pull-down squares it.

Drop elements under M3
----------------------

A diode-connected PMOS above M3 left M3 only 0.65 V of gate drive, and node B
fell to 19 mV with M1 at 0.52 mA. A 320 um NMOS diode below M3 held node B at
0.72 V at tt, but at 0 dBm in low gain M1's rectified current raised the
diode's drop, node B fell to -0.16 V each cycle and M2's drain-source voltage
reached 1.96 V at tt and 1.98 V at ff_cold. Removing the drop altogether
(node B at 1.45 V) let the notch node fall to -0.16 V and put 2.06 V across M3
at ff_cold.

Fix: four res_high_po units of 5.73 um by 13 um in parallel, about 200 ohm,
between M3 and the notch node. Node B sits at 0.70 to 0.92 V in low gain over
the corners, M1's current rises by 7 to 47 % instead of 65 to 100 %, and M3's
drain stays one IR drop above the notch node's dips. The drop was later cut
to about 100 ohm, which sets the low-gain P1dB (see the entry on the P1dB
step below).

M2 parked at node B's level
---------------------------

Parking M2's gate at node B's own DC level through 28 kohm kept its gate-drain
voltage low, but at 0 dBm node B falls from 0.8 V to 0 V every cycle. M2 then
conducted on each dip, pumped current into the load tank, and lna_out reached
2.04 V at ff_cold.

Fix: M2's gate goes to vss in low gain. With node B near 0.8 V, any park level
above about 0.2 V turns M2 on at the dips. The gate-drain voltage is held by
keeping lna_out's swing small (next entry).

Low-gain feed too large for 0 dBm
---------------------------------

With C_lg at 67 fF, 0 dBm in low gain gave 88 mV at 2.44 GHz on lna_out, which
sits at vdd, so M2's drain-to-bulk and gate-drain voltages passed 1.95 V at
ff_cold.

Fix: C_lg is 18 fF (3 um by 3 um). The gain step rose from 21.9 to 30.2 to
34.1 dB, still set by the MIM rather than by parasitic coupling.

Notch MIM across the supply
---------------------------

C3 ran from the notch node to vdd. In low gain at 0 dBm the notch node swings
to -0.2 V, which put 2.02 V across C3 at ff_cold.

Fix: C3 returns to vss, which is the same AC ground.

Stronger M3
-----------

Doubling M3 to 120 um to lower the notch node's swing raised node B's DC level
and its upper swing to 1.96 V, and M1's drain-source voltage reached 2.35 V at
ff_cold.

Fix: M3 stays at 60 um.

mode_switch steps too long for the tone check
---------------------------------------------

Once the measurement package checked the largest time step against the highest
tone present (the 2.44 GHz RF, 60 steps a period), the mode_switch deck's
10 ps steps were refused and the bench gave no figures.

Fix: the deck's maximum step is 5 ps. The figures at tt did not move.

Extraction detunes the LNA
--------------------------

Magic's extraction adds about 250 fF at node B, 130 fF at the notch node,
200 fF at lna_out and 200 fF at M1's gate, partly as fringe capacitance of the
MIM plates and partly as the coupling of M1's and M2's finger metal. On the
first extracted core the match fell to -9.7 dB at the band's top edge at
ss_hot, the image rejection to 14.2 dB at ss_cold, and the conversion gain
lost 1.3 dB at tt. M2's drain-source metal alone couples about 46 fF from node
B to lna_out, which tripled the low-gain feed, and lna_out then swung to
1.98 V at 0 dBm at ff_cold.

Fix: the MIMs were retuned on the extracted netlist (C_B 26.1 um, C3 26.4 um,
C_L 26.36 um units, the gate-source MIM 8.4 um), and a PMOS across the load
tank cuts the low-gain swing on lna_out. Shrinking the gate-source MIM raised
the input's Q and lowered the noise figure at ss_hot from 4.8 dB to about
3.7 dB.

Node B below ground at 0 dBm
----------------------------

With the smaller gate-source MIM, M1's gate swings further at 0 dBm in low
gain, and its current peaks pulled node B to -0.16 V at tt and -0.27 V at
ss_cold. M2, whose gate sat at vss, then saw 1.96 V from drain to source.

Fix: M2's gate is parked on a 5 uA NMOS diode, about one threshold above
ground. M2 stays off at small signal and conducts only when node B falls
below ground, which holds node B above about -0.15 V.

Extraction too slow for the mode-change testbench
-------------------------------------------------

Magic writes each finger of a generated MOSFET as a device of its own, 369 in
all for the core. The mode_switch testbench took over 30 minutes a corner on
that netlist against 3 minutes on the schematic.

Fix: layout/merge_fingers.py joins parallel fingers into multi-finger devices
and keeps every capacitor, and signoff simulates that netlist after checking
it against the schematic. It reads 0.06 dB more noise figure and 0.09 dB less
conversion gain at tt than the finger-by-finger netlist.

Logic nodes kicked past the supply after extraction
---------------------------------------------------

On the extracted core the mode change put 1.969 V from switch_drive to ground
at ff_cold, 2 ns after the pin's edge, and 1.963 V from ready to ground. The
pin inverter's edge reached both through gate-drain overlap and the wiring
that the extraction adds. A first fix gave ready a MIM, but its metal3 lane ran
beside switch_drive's lane and pulled ready to -0.07 V when switch_drive fell.

Fix: the pin inverter drives a 16 um MIM (0.5 pF), switch_drive holds an 8 um
MIM, and ready is held by the gate of a 4 um by 4 um NMOS in the logic row, so
no lane is needed. The largest voltage during the mode change is 1.937 V at
ff_cold.

Strong input at the fast crossings
----------------------------------

`make crossings` found the strong-input row missed at ff with high R and C at
-20 C and 1.9 V (2.026 V on the extracted core), at ff at 85 C and 1.9 V
(1.971 V) and at tt at -20 C and 1.9 V (1.983 V), with the 200 ohm drop of
that time under M3. There the drop held node B lower in low gain, M1's current
peaks at 0 dBm pull it below ground, and M2, parked one threshold above
ground, conducts on each dip and pumps the load tank past the 80 um shunt.
A park diode of 4 um gave 2.021 V from M2's drain to source, and one of
0.42 um by 2 um gave 2.108 V on lna_out, both at ff with high R and C on the
schematic. Not fixed. The case stands in signoff/pending.

With the drop under M3 at 100 ohm the extracted core still misses at the same
three crossings (2.021 V, 1.961 V and 1.973 V, doc/crossings.rst). A third
attempt doubled the load shunt to 160 um in a scratch copy. On the schematic
at ff with high R and C, -20 C and 1.9 V the peak fell only from 2.017 V to
1.989 V, and the worst pair moved to M2's drain and source. Node B's swing is
the cause. In low gain L2 and node B's capacitance still resonate near
2.44 GHz, so node B's impedance is high and M1's current peaks at 0 dBm carry
it below ground. A mend needs damping of that network in low gain, or a clamp
from node B that returns to vdd and not through the load tank, each a new
device in the drawn core. The wider shunt was not kept, because its drain
capacitance detunes the load tank in high gain.

IF buffer compressing first
---------------------------

With a 0.8 mA tail and 200 ohm loads the IF buffer's full-scale differential
output was 160 mV, while -30 dBm in high gain asked for about 190 mV. A
scratch run of the high-gain chain at tt read 0.88 dB of compression at
-35 dBm and 2.6 dB at -30 dBm, with the mixer's output within 0.11 dB at
-30 dBm. Raising the tail alone to 1.2 mA would have put the low-gain power
over its 11 mW bound.

Fix: the buffer has a split tail with 107 ohm between the sources and
186 ohm loads, and the mixer's gm device runs at 0.6 mA instead of 1 mA. A
1.1 mA tail with the mixer at 0.7 mA was tried first and gave 0.18 dB of
compression at -35 dBm at tt, but it left the high-gain input P1dB too close
to the low-gain one at ss_hot (next entry). The tail is now 0.75 mA, the least
that keeps that step. `signoff sim` of the conversion bench at tt reads
19.45 dB of conversion gain, 0.23 dB of compression at -35 dBm, 8.75 mW in high
gain and 10.79 mW in low gain, and the model bench at tt puts the high-gain
input P1dB at -28.7 dBm (-28.74 dBm from its own transistor chain runs).

High-gain P1dB too close to the low-gain P1dB at ss_hot
-------------------------------------------------------

The first model runs, with the 1.1 mA buffer tail and the 200 ohm drop under
M3, put the low-gain input P1dB at -13.8 dBm at ss_hot, where the high-gain
chain, whose gain falls most at ss_hot, compresses latest. In low gain M1's
current rises with a strong input, and the 200 ohm drop then pulls node B
into M1's triode region. With the drop at 100 ohm and the tail at 0.8 mA the
step was 12.36 dB at ss_hot, over its 12 dB bound by less than the model's
error.

Fix: the drop under M3 is four units of 5.73 um by 5.8 um, about 100 ohm, so
node B sits at 0.99 to 1.20 V in low gain over the corners (the model bench's
operating points) and the low-gain P1dB is -10.2 dBm at ss_hot. The buffer
tail is 0.75 mA and the mixer 0.6 mA, so the high-gain P1dB falls to -22.7 dBm
at ss_hot. `signoff sim signoff/frontend.toml model` at each corner reads a step of 12.52 dB at ss_hot and 15.27 to
19.79 dB at the other corners. M1's current in low gain rises more with the
smaller drop: 10.79 mW at tt against the 11 mW bound.

Mode device on at the operating point
-------------------------------------

The release comparator first took its hysteresis from a 1 um by 0.5 um pmos
that added current to the 3 um load until ready rose. A narrow device carries
more than its share, so the load before release was about 4.8 uA instead of
4 uA, and at tt the operating point settled with ready low and M3 on: the
noise bench read 34.5 dB at tt on the schematic. The 915 MHz channel's copy of
the mode cell never released M3' at tt for the same reason.

Fix: the added source is 1 um by 1 um, so the load before release is the
4 uA of the design, and the noise bench reads 2.47 dB at tt on the schematic.

Low-gain gain rising at 0 dBm
-----------------------------

At 0 dBm in low gain M1's rectified current pulls node B's mean down through
the drop under M3 (7.5 mA across it, node B near 0.38 V at tt), while M2's
gate sat at its park level near 0.8 V. M2 then conducted from lna_out and the
low-gain gain rose with level. With a switched damper at node B alone, the
conversion bench at tt read 9.8 dB more gain at 0 dBm than at -30 dBm.

Fix: in low gain M2's gate follows the notch node, node B's own dc level,
through the switch that parked it, so M2 stays off whatever the mean of node
B. The conversion bench at tt then reads 10.5 dB less gain at 0 dBm than at
-30 dBm, and the strong-input bench at tt puts lna_out within 6 mV of the
supply.

Node B damper above the supply
------------------------------

The first node B damper ran from node B through 3.6 pF and about 20 ohm to a
pfet switch at vdd. Its inner nodes sit at the supply and swing with node B at
0 dBm, so the resistor's body saw 2.17 V at tt (strong-input bench). A switch
to vss with its gate at the full supply put 1.977 V across it at ff_cold, since
its drain swings below ground.

Fix: the switch is an nfet to vss whose gate a follower drives one threshold
below the supply, about 1.0 V, with a 10 uA pull-down. The strong-input bench
reads 1.920 V at ff_cold on the schematic, once the switch that carries M2's
gate to the notch node was widened to 6 um so that it follows node B's first
fall at the tone's onset.

Schmitt receiver kicked past the supply
---------------------------------------

A stacked six-transistor Schmitt inverter on low_gain, with the slow MIM on its
output, left its midpoints floating through the pin's edge: the mode_switch
bench read 2.24 V across the feedback pfet at tt. A 4 ns input filter and a
lightly loaded output still left 1.95 V at tt.

Fix: the receivers of low_gain and band_915 are two plain inverters with 120
kohm of feedback against a 20 kohm input resistor and a 0.2 pF MIM, about 0.3
V of hysteresis and no floating node. Each pin has a weak NMOS pull-down
(0.42 by 1 um, gate at vdd), so that an open pin still reads low against the
feedback of both channels' receivers. It draws several tens of uA while the
pin is held high.

Trapezoidal ringing read as overshoot
-------------------------------------

The slow pin ramp runs with time steps of up to 100 ns. With ngspice's
trapezoidal rule the logic nodes rang for several cycles after each edge, and
the pin-edge bench read nand_out 0.1 V below ground and 2.0 V across the NAND.

Fix: the power-up and pin-edge benches use gear integration. The pin-edge
bench then reads 1.918 V at ff_cold on the schematic.

NAND and NOR midpoints left floating
------------------------------------

With the release comparator switched off in low gain, ready falls at each
change to low gain and pulled the NAND's stack midpoint 0.13 V below ground,
2.03 V across the NAND at ff_cold (mode_switch bench). The NOR's pfet midpoint
floats in high gain and a slow pin ramp left it below ground.

Fix: the NAND's high_gain device sits at the output, so ready's device holds
the midpoint while both are on, and a 4 um by 4 um gate capacitance holds it
when both are off. nand_out carries a 6 um MIM against the damper follower's
bootstrap, and a 1 uA pfet keeper holds the NOR's midpoint at the supply. The
mode_switch bench reads 1.923 V at ff_cold on the schematic.

915 MHz gate overdriven at 0 dBm
--------------------------------

The first 915 MHz input network had a 0.98 pF gate-source MIM, Lg' 24 nH and
Ls' 2 nH. Its input Q swung M1's gate so far at 0 dBm in low gain that the
strong_input_915 bench read 2.033 V from gate to source at ss_hot_low_rc.

Fix: a 1.35 pF MIM with Lg' 18 nH and Ls' 2.3 nH. The bench reads 1.763 V there
and 1.937 V at ff_cold, noise_915 reads 2.28 dB at tt and conversion_915 13.57
dB at ss_hot_low_rc. A 1.8 pF MIM held the gate lower still but cost 1 dB of
noise figure and left 12.2 dB of conversion gain at ss_hot.

915 MHz band change slow to settle
----------------------------------

On a change to the 915 MHz channel M1's gate re-biases through R_b' into the
DC block and the gate-source MIM. With 61 kohm and a 1 um pass switch, and
then with 31 kohm, M1' still carried only 2.6 of its 3.0 mA 2.2 us after the
band edge at ss_hot (band_change bench), and the settling row read 2200 ns.

Fix: R_b' is 16 kohm behind a 4 um pass switch, which adds 0.03 dB of noise
figure at tt.

Low-gain P1dB lower without the expansion
-----------------------------------------

With M2 held off at a strong input, the low-gain gain only compresses, from M1,
so the low-gain input P1dB fell from about -9 to about -12.5 dBm. The model
bench read a P1dB step of 9.73 dB at ss_hot_low_rc on the schematic, against
12 dB.

Fix: the mixer's gm device runs at 0.7 mA and the buffer's tail at 0.65 mA,
which lowers the high-gain P1dB at the same power. The model bench read 11.22
dB at ss_hot_low_rc on the schematic and 0.38 dB more conversion gain there.
On the extracted core the signoff run reads a step of 13.2 to 19.5 dB over the
corners.

Node B damper switch weak at ss_cold
------------------------------------

The damper switch's gate came from a standard NMOS follower, whose threshold
with body effect left the gate at 0.62 to 0.74 V at ss_cold, so the 60 um
switch barely conducted. At 0 dBm in low gain node B then dipped to -0.26 V
and the strong_input bench read 1.9531 V across M2 on the extracted core. A
full-swing gate from nand_out put 1.998 V from the switch's gate to its drain
at ff_cold, and a switch of twice the width with that gate read 1.946 V there
on the schematic.

Fix: the follower is a low-Vt NMOS. `signoff sim` of strong_input on the
extracted core reads 1.8274 to 1.9334 V over the five corners, the worst at
ff_cold across the load shunt.

Unselected M1 gate swung by its own input
-----------------------------------------

M1's gate hold in the unselected 2.44 GHz channel was a 4 um NMOS, about 100
ohm. With 0 dBm at that channel's pin in the band-change benches, the gate
swung to -0.585 V and the hold, its gate at the enable, saw 2.4 V from gate to
drain: `signoff sim` of band_to_915 and band_to_244 at tt read 2.4142 and
2.4102 V, both on that device. Holds of 20, 40 and 80 um in a 40 ns scratch
run at tt left the gate's lowest point at -0.18, -0.095 and -0.049 V.

Fix: the hold is 80 um in ten fingers, about 5 ohm, drawn with rails of both
parities and four cuts to the gate bus. band_to_915 at tt then read 1.8972 V.
The hold's drain adds to the input's capacitance: the match bench at tt read
-10.88 dB at 2.48 GHz in high gain, against -13.45 dB before, and the noise
bench 2.96 dB. The gate-source MIM went from 8.4 to 8.0 um a side, which read
-11.02 dB at 2.40 GHz and 2.88 dB (match and noise at tt on the extracted
core); 7.6 um, and L_g of 7.7 nH, read -11.04 and -11.16 dB.

Floating NAND top kicked by the enable
--------------------------------------

In a channel being switched off, the mode branch's NAND holds its output low
and the series enable PMOS turns off, leaving the node between it and the two
input PMOS devices floating at the supply while both inputs are high. The
enable's 1.5 ns edge coupled through that PMOS into the node: band_to_915 at
ff_cold read 1.9875 V from nand_out to the node in the drawn 2.44 GHz core,
and band_to_244 at ff_cold read 1.981 V on the same node of the 915 MHz
channel.

Fix: a 4 by 4 um NMOS gate capacitance on the node, as on the pull-down's
midpoint. The same runs then read 1.9401 and 1.9397 V, on other devices (M2',
cascode to load), with the node itself at most 1.925 V, and the clean-clone
signoff run of the finished circuit reads 1.94 V for both at ff_cold.

915 MHz damper's PMOS gate kicked on selection
----------------------------------------------

On selection of the 915 MHz channel M3' conducts until the release
comparator is ready, and the notch node rises from ground to the supply in
about 90 ns while the damping PMOS's gate is still held high through 3 kohm
from a 2 um pull-up. The PMOS's gate capacitance to the notch node pushes
current into its gate: band_to_915 at ff_cold read 2.0086 V from that gate to
vss (its MIM). Three drives that failed:

- 100 ohm and a 4 um pull-up left the gate at 1.931 V, but with the gate's
  RC pole near 900 MHz 0 dBm in low gain reached the inverter, and
  strong_input_915 at ff_cold read 1.9814 V across the pull-up.
- A 4 um PMOS from the supply straight to the gate, on while the damper is
  off, read 2.0315 V across itself in strong_input_915 at ff_cold, as the gate
  swings 0.13 V below ground in low gain.
- The notch node as the pull-up's source read 1.94 V in band_to_915, but the
  notch node sits near 0.47 V in high gain, so the damper stayed on there.

Fix: 390 ohm into four 30 um MIMs (7.2 pF) from a 16 um pull-up and a 4 um
pull-down, sized with the low-Vt damper PMOS of the next note. band_to_915 at
ff_cold read the gate at most 1.931 V (1.9399 V worst, on the damper PMOS),
strong_input_915 at ff_cold 1.9329 V and mode_switch_915 at ff_cold 1.9257 V,
all on the schematic.

Enable net pulled below ground by the selected input
----------------------------------------------------

With the 80 um gate hold in the 2.44 GHz channel, 0 dBm at the selected
2.44 GHz pin couples about 0.5 mA through the hold's gate overlap into
enable_915, which a 1 um NMOS held low. The net dipped about 0.1 V below
ground, and `signoff sim` of strong_input at the crossings on the extracted
core read 2.0034 V (ff, high R and C, -20 C, 1.9 V), 2.0103 V (ff, 85 C, 1.9 V)
and 2.0049 V (tt, -20 C, 1.9 V), each from enable_915 to vdd across the
enable's PMOS driver.

Fix: the enable's pull-down is 8 um. The same runs read 1.9649 V (on M2,
cascode to load), 1.9361 V and 1.9352 V.

915 MHz low-gain P1dB early at ss_cold
--------------------------------------

The model bench read a P1dB step of 7.64 dB at ss_cold (low gain -18.72 dBm,
high gain -26.36 dBm), against 12 dB. The low-gain LNA block run compressed
early, not the mixer. In low gain the notch node sits near 1.0 V at ss_cold,
so the damper's NMOS is nearly off from body effect and its PMOS has about
1.0 V of gate drive. The switch put about 120 ohm, 140 ohm in all, across L2'
(45 ohm at tt), which left the low-gain gain 10 dB above tt, and the switch's
resistance fell with node B's swing (123 ohm at -18 dBm), so the gain moved
with the level. Two attempts failed: a low-Vt NMOS (4.01 dB, the low-gain
gain expanding by about 1 dB at ss_cold) and a 640 um PMOS (5.30 dB, the same
expansion).

Fix: the damper's PMOS is low-Vt, 320 um at 0.35 um, about 54 ohm across L2'
at ss_cold. The model bench read 14.95 dB at ss_cold, 17.05 dB at tt and
12.36 dB at ss_hot, where the old PMOS's slight expansion had hidden the
compression. Its larger gate needed the gate drive above to be firmer (four
MIMs and a 16 um pull-up): with three MIMs and 8 um, strong_input_915 at
ff_cold read 1.948 V across the pull-up.
