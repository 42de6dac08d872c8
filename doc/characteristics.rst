.. Written by tools/datasheet.py from the sign-off run named below; do not edit by hand.

Figures of the clean-clone CI run at e4ef232 on 2026-12-26.

======================================================  =========  ====================  ========  ========================  ======  =================================
Row                                                     Min        Typ (tt)              Max       Limit                     Unit    Source
======================================================  =========  ====================  ========  ========================  ======  =================================
convert_1v0_typ                                         0.05626    0.05626               0.05626   at most 2                 LSB     transistors, comparator extracted
convert_0v5_typ                                         0.2876     0.2876                0.2876    at most 2                 LSB     transistors, comparator extracted
convert_0v5_corners                                     0.104      0.1138 to 0.2876      0.7918    at most 3                 LSB     transistors, comparator extracted
noise                                                   36.64      38.12 to 57.33        60.64     at most 150               uV rms  transistors, comparator extracted
noise_stretch                                           36.64      38.12 to 57.33        60.64     at most 100 (stretch)     uV rms  transistors, comparator extracted
delay_variation                                         0.1136     0.1601 to 0.2285      0.372     at most 3                 ns      transistors, comparator extracted
delay_variation_stretch                                 0.1136     0.1601 to 0.2285      0.372     at most 1.5 (stretch)     ns      transistors, comparator extracted
ramp_inl_1v0                                            0.0126     0.01418 to 0.06018    0.08615   at most 0.5               LSB     transistors, comparator extracted
ramp_inl_0v5                                            0.009881   0.02897 to 0.07661    0.1337    at most 0.5               LSB     transistors, comparator extracted
density_inl_1v0                                         0.05699    0.08181               0.117     at most 1                 LSB     model
density_dnl_1v0                                         0.06163    0.06163               0.06545   at most 0.5               LSB     model
density_inl_0v5                                         0.07314    0.09525               0.168     at most 1                 LSB     model
density_dnl_0v5                                         0.08023    0.08023               0.1166    at most 0.5               LSB     model
model_agreement                                         0          0                     1         at most 2                 LSB     model and transistors
power                                                   1.325      1.325                 1.325     at most 2.2               mW      transistors, comparator extracted
logic_bench                                             0          0                     0         at most 0                         RTL
logic_reset                                             0          0                     0         at most 0                         RTL
flow_slack_slow                                         0.2848     0.2848                0.2848    at least 0                ns      routed netlist
flow_slack_fast                                         0.1048     0.1048                0.1048    at least 0                ns      routed netlist
flow_route_violations                                   0          0                     0         at most 0                         routed netlist
comparator_noise                                        38.12      49.25                 69.52     at most 150               uV rms  transistors, comparator extracted
comparator_noise_stretch                                38.12      49.25                 69.52     at most 100 (stretch)     uV rms  transistors, comparator extracted
converter_noise                                         57.81      68.26                 85.98     at most 150               uV rms  transistors, comparator extracted
converter_noise_1v0                                     94.2       105.8                 121.9     at most 150               uV rms  transistors, comparator extracted
latch_noise_construction                                -3.99      1.74                  1.74      at least -10, at most 10  %       transistors, comparator extracted
held_node_k                                             -0.1168    -0.1168               -0.05555  at least -1, at most 1    %       transistors, comparator extracted
held_node_curvature                                     0.01376    0.01483               0.1023    at most 0.25              LSB     transistors, comparator extracted
trip_headroom                                           10.79                            48.49     at least 2                clocks  transistors, comparator extracted
ramp_range_change                                       0.2155     0.3179                0.4213    at most 1                 LSB     transistors, comparator extracted
noise_imbalance                                         1.324e-06  1.324e-06 to 0.03226  0.1089    at most 1000              uV      transistors, comparator extracted
delay_late_decisions                                    0          0 to 0                0         at most 0                         transistors, comparator extracted
offset, 1.0 V range, tt                                            39.38                                                     LSB     model
gain error, 1.0 V range, tt                                        4.41                                                      %       model
offset, 0.5 V range, tt                                            37.21                                                     LSB     model
gain error, 0.5 V range, tt                                        2.059                                                     %       model
converter noise at the top of the 1.0 V range, tt                  107.1                                                     uV rms  model
offset, 1.0 V range, ss_cold                                       39.77                                                     LSB     model
gain error, 1.0 V range, ss_cold                                   14.65                                                     %       model
offset, 0.5 V range, ss_cold                                       37.94                                                     LSB     model
gain error, 0.5 V range, ss_cold                                   12.14                                                     %       model
converter noise at the top of the 1.0 V range, ss_cold             95.53                                                     uV rms  model
offset, 1.0 V range, ff_hot                                        38.42                                                     LSB     model
gain error, 1.0 V range, ff_hot                                    -5.772                                                    %       model
offset, 0.5 V range, ff_hot                                        35.9                                                      LSB     model
gain error, 0.5 V range, ff_hot                                    -7.924                                                    %       model
converter noise at the top of the 1.0 V range, ff_hot              123.3                                                     uV rms  model
======================================================  =========  ====================  ========  ========================  ======  =================================
