.. written by model/sweeps.py (make out_of_band) from the runs listed below

Out-of-band gain
================

The conversion gain through the model for RF from 0.5 to 6 GHz, in dB, with
the LO at 2.14 GHz. The LNA's response comes from its small-signal blocks,
and the mixer and IF buffer's gain at 300 MHz from their run with the LO
going, scaled by the IF path's own response at the difference frequency (with
the LO stopped). At 2.14 GHz the IF is at DC, read at 1 MHz. Conversion by
the LO's harmonics is not in the model. The runs use the extracted core, schematic mixer and IF buffer.

=============  =========  =======  =====  =======  ========  ========  ========  =====  =====  =====  ======
Corner         Mode       0.5 GHz  1 GHz  1.5 GHz  1.84 GHz  2.14 GHz  2.44 GHz  3 GHz  4 GHz  5 GHz  6 GHz 
=============  =========  =======  =====  =======  ========  ========  ========  =====  =====  =====  ======
tt             high gain  -35.0    -23.7  -14.7    -5.0      14.9      19.1      -7.6   -38.5  -59.6  -75.9 
tt             low gain   -74.9    -60.4  -47.5    -35.4     -20.5     -20.9     -36.6  -63.6  -83.1  -98.1 
ss_hot         high gain  -40.6    -29.4  -20.4    -2.8      18.9      13.1      -15.2  -46.9  -68.1  -84.4 
ss_hot         low gain   -80.0    -65.0  -51.3    -34.2     -16.0     -20.4     -41.8  -70.7  -90.3  -105.2
ff_cold        high gain  -29.3    -17.9  -8.9     -5.4      11.5      19.3      0.5    -29.6  -50.3  -66.4 
ff_cold        low gain   -68.5    -55.3  -43.7    -35.0     -23.8     -22.1     -32.6  -56.5  -75.4  -90.3 
ss_cold        high gain  -36.3    -24.8  -16.1    0.9       21.6      16.3      -11.2  -42.4  -63.7  -80.0 
ss_cold        low gain   -74.8    -60.6  -47.7    -31.1     -12.6     -16.5     -37.9  -66.9  -86.9  -102.0
ss_hot_low_rc  high gain  -36.5    -25.7  -16.7    -12.5     5.4       13.9      -6.6   -37.8  -58.7  -75.0 
ss_hot_low_rc  low gain   -75.5    -61.3  -49.1    -39.7     -26.6     -22.6     -35.0  -62.0  -81.4  -96.4 
=============  =========  =======  =====  =======  ========  ========  ========  =====  =====  =====  ======

Every corner's model bench ran.

The runs:

    signoff sim signoff/frontend.toml model --corner tt --out build/sweeps/tt
    signoff sim signoff/frontend.toml model --corner ss_hot --out build/sweeps/ss_hot
    signoff sim signoff/frontend.toml model --corner ff_cold --out build/sweeps/ff_cold
    signoff sim signoff/frontend.toml model --corner ss_cold --out build/sweeps/ss_cold
    signoff sim signoff/frontend.toml model --corner ss_hot_low_rc --out build/sweeps/ss_hot_low_rc

.. image:: out_of_band.png
