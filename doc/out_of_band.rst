.. written by model/sweeps.py (make out_of_band) from the runs listed below

Out-of-band gain
================

The conversion gain through the model for RF from 0.5 to 6 GHz, in dB, with
the LO at 2.14 GHz. The LNA's response comes from its small-signal blocks,
and the mixer and IF buffer's gain at 300 MHz from their run with the LO
going, scaled by the IF path's own response at the difference frequency (with
the LO stopped). At 2.14 GHz the IF is at DC, read at 1 MHz. Conversion by
the LO's harmonics is not in the model. All runs use the extracted core, schematic mixer and IF buffer.

=============  =========  =======  =====  =======  ========  ========  ========  =====  =====  =====  ======
Corner         Mode       0.5 GHz  1 GHz  1.5 GHz  1.84 GHz  2.14 GHz  2.44 GHz  3 GHz  4 GHz  5 GHz  6 GHz 
=============  =========  =======  =====  =======  ========  ========  ========  =====  =====  =====  ======
tt             high gain  -34.4    -23.2  -14.4    -5.3      14.4      19.5      -6.3   -36.5  -57.3  -73.4 
tt             low gain   -71.4    -58.3  -46.5    -34.7     -18.9     -16.5     -33.5  -60.9  -80.6  -95.7 
ss_hot         high gain  -39.9    -28.9  -20.1    -3.1      18.5      13.9      -13.9  -44.9  -65.9  -82.0 
ss_hot         low gain   -77.6    -63.9  -50.8    -33.9     -14.5     -17.7     -40.0  -68.8  -88.3  -103.1
ff_cold        high gain  -28.6    -17.4  -8.6     -5.5      11.0      19.3      1.7    -27.6  -47.9  -63.8 
ff_cold        low gain   -64.7    -52.2  -41.8    -33.6     -22.1     -17.4     -27.2  -52.4  -72.1  -87.3 
ss_cold        high gain  -35.7    -24.3  -15.7    0.6       21.2      17.0      -9.9   -40.4  -61.4  -77.6 
ss_cold        low gain   -73.4    -60.0  -47.5    -31.1     -12.2     -15.0     -36.5  -65.1  -84.8  -99.9 
ss_hot_low_rc  high gain  -35.7    -25.1  -16.3    -12.6     4.9       13.9      -5.1   -35.5  -56.2  -72.2 
ss_hot_low_rc  low gain   -72.5    -59.7  -48.3    -39.3     -26.2     -20.1     -32.2  -59.5  -78.9  -93.9 
=============  =========  =======  =====  =======  ========  ========  ========  =====  =====  =====  ======

Every corner's model bench ran.

The runs:

    signoff sim signoff/frontend.toml model --corner tt --out build/sweeps/tt
    signoff sim signoff/frontend.toml model --corner ss_hot --out build/sweeps/ss_hot
    signoff sim signoff/frontend.toml model --corner ff_cold --out build/sweeps/ff_cold
    signoff sim signoff/frontend.toml model --corner ss_cold --out build/sweeps/ss_cold
    signoff sim signoff/frontend.toml model --corner ss_hot_low_rc --out build/sweeps/ss_hot_low_rc

.. image:: out_of_band.png
