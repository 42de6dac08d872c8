.. Written by tools/datasheet.py from the sign-off run named below; do not edit by hand.

Noise terms in uV rms, from the comparator_noise bench of the clean-clone CI run at 6f293b9 on 2026-12-26.

=======  ======  ===========  =========  ==========  =========  ================  ================  ==================  ==================  ================  ================
corner   preamp  latch        noise row  comparator  hold kT/C  bank kT/C, 0.5 V  bank kT/C, 1.0 V  ramp source, 0.7 V  ramp source, 1.2 V  converter, 0.7 V  converter, 1.2 V
=======  ======  ===========  =========  ==========  =========  ================  ================  ==================  ==================  ================  ================
tt       34.5    18.8 +- 1.9  45.7       49.4        22.4       14.1              19.6              49.3                93.5                68.4              106
ss_cold  26.6    10.5 +- 1.1  36.6       38.1        18.8       11.8              16.5              45                  86                  57.8              94.1
ff_hot   48.5    32.9 +- 3.3  60.6       69          27.1       17.1              23.8              53.4                99.9                85.5              121
=======  ======  ===========  =========  ==========  =========  ================  ================  ==================  ==================  ================  ================
