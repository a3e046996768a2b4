.. written by model/sweeps.py (make out_of_band) from the runs listed below

Out-of-band gain
================

The conversion gain through the model for RF from 0.5 to 6 GHz, in dB, with
the LO at 2.14 GHz. The LNA's response comes from its small-signal blocks,
and the mixer and IF buffer's gain at 300 MHz from their run with the LO
going, scaled by the IF path's own response at the difference frequency (with
the LO stopped). At 2.14 GHz the IF is at DC, read at 1 MHz. Conversion by
the LO's harmonics is not in the model. The runs use the schematic core, mixer and IF buffer.

=============  =========  =======  =====  =======  ========  ========  ========  =====  =====  =====  ======
Corner         Mode       0.5 GHz  1 GHz  1.5 GHz  1.84 GHz  2.14 GHz  2.44 GHz  3 GHz  4 GHz  5 GHz  6 GHz 
=============  =========  =======  =====  =======  ========  ========  ========  =====  =====  =====  ======
tt             high gain  -35.2    -23.8  -14.6    -7.9      11.9      19.1      -4.5   -35.2  -56.2  -72.3 
tt             low gain   -84.2    -69.8  -57.5    -46.6     -31.8     -29.5     -43.4  -69.8  -89.4  -104.5
ss_hot         high gain  -40.7    -29.5  -20.3    -5.9      16.3      16.1      -12.3  -43.8  -64.9  -81.0 
ss_hot         low gain   -88.2    -73.9  -60.7    -45.2     -26.0     -27.4     -48.1  -76.8  -96.5  -111.3
ff_cold        high gain  -29.5    -18.1  -8.8     -6.0      8.2       16.6      4.1    -26.0  -46.6  -62.6 
ff_cold        low gain   -79.1    -65.8  -54.4    -46.4     -36.3     -33.1     -40.8  -62.9  -82.0  -97.0 
ss_cold        high gain  -36.5    -25.0  -16.0    -2.1      19.0      19.0      -8.5   -39.3  -60.4  -76.6 
ss_cold        low gain   -83.1    -69.6  -57.1    -42.1     -22.9     -23.5     -44.3  -72.9  -92.8  -107.9
ss_hot_low_rc  high gain  -36.5    -25.7  -16.6    -13.2     1.9       11.2      -2.6   -33.9  -54.9  -71.1 
ss_hot_low_rc  low gain   -85.2    -71.5  -59.8    -51.3     -39.5     -33.6     -42.3  -68.8  -88.5  -103.6
=============  =========  =======  =====  =======  ========  ========  ========  =====  =====  =====  ======

Every corner's model bench ran.

These rows of signoff/frontend.toml were missed in the runs:

- ss_hot_low_rc: p1db_step, missed on the schematic: 9.7254 dB (at least 12) at ss_hot_low_rc

The runs:

    signoff sim signoff/frontend.toml model --corner tt --out build/sweeps/tt
    signoff sim signoff/frontend.toml model --corner ss_hot --out build/sweeps/ss_hot
    signoff sim signoff/frontend.toml model --corner ff_cold --out build/sweeps/ff_cold
    signoff sim signoff/frontend.toml model --corner ss_cold --out build/sweeps/ss_cold
    signoff sim signoff/frontend.toml model --corner ss_hot_low_rc --out build/sweeps/ss_hot_low_rc

.. image:: out_of_band.png
