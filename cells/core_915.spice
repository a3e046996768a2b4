* 915 mhz lna and its mode branch
.include lna_915.spice
.include mode.spice

.subckt core_915 gate_915 source_915 cascode_915 notch_915 lna_out_915 low_gain enable_915 enable_915_b
+ bias_gate bias_cascode release_ref iref pref vdd vss
xlna gate_915 source_915 cascode_915 notch_915 lna_out_915 cascode_gate bias_gate enable_915 enable_915_b
+ m3_gate vdd vss lna_915
xmode notch_915 cascode_gate lna_out_915 low_gain bias_cascode release_ref iref pref enable_915 enable_915_b
+ m3_gate nand_out vdd vss mode
.ends core_915
