* lna, mode branch and bias: the drawn cell
.include lna.spice
.include mode.spice
.include bias.spice

.subckt core gate source cascode notch lna_out low_gain iref bias_mixer bias_lo bias_buffer vdd vss
xlna gate source cascode notch lna_out cascode_gate bias_gate vdd vss lna
xmode notch cascode_gate lna_out low_gain bias_cascode release_ref iref pref vdd vss mode
xbias iref bias_gate bias_cascode release_ref pref bias_mixer bias_lo bias_buffer vdd vss bias
.ends core
