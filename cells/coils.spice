* 2.44 ghz coils, pads and wiring, at the top level of either

* gate coil, off chip
xlg rf_in gate_pad coil l=8n q=30
* bond pad with esd diodes and its wiring
cp_gate gate_pad vss 150f
* m1's gate resistance, 96 fingers of 2 um contacted at one end: 48 ohm/sq x 13.3 sq / 3 / 96
rg_m1 gate_pad gate 2.2

* degeneration bond wire and its pad
xls source vss coil l=1.2n q=20
cp_source source vss 100f

* notch coil with its feed wiring on both sides
rw_cascode cascode cascode_coil 0.25
xl2 cascode_coil notch_coil coil l=2.7n q=10
rw_notch notch_coil notch 0.25
cw_cascode_coil cascode_coil vss 30f
cw_notch_coil notch_coil vss 30f

* load coil
xld lna_out vdd coil l=1.32n q=10
cw_lna_out lna_out vss 30f
