.. Written by tools/datasheet.py from the sign-off run named below; do not edit by hand.

Figures of the clean-clone CI run at 6f293b9 on 2026-12-26.

======================================================  =========  ====================  ========  ========================  ======  ======================
Row                                                     Min        Typ (tt)              Max       Limit                     Unit    Source
======================================================  =========  ====================  ========  ========================  ======  ======================
convert_1v0_typ                                         0.3357     0.3357                0.3357    at most 2                 LSB     transistors, extracted
convert_0v5_typ                                         0.6903     0.6903                0.6903    at most 2                 LSB     transistors, extracted
convert_0v5_corners                                     0.05333    0.05851 to 0.286      0.4137    at most 3                 LSB     transistors, extracted
noise                                                   36.64      38.11 to 57.34        60.63     at most 150               uV rms  transistors, extracted
noise_stretch                                           36.64      38.11 to 57.34        60.63     at most 100 (stretch)     uV rms  transistors, extracted
delay_variation                                         0.1109     0.1553 to 0.2166      0.3484    at most 3                 ns      transistors, extracted
delay_variation_stretch                                 0.1109     0.1553 to 0.2166      0.3484    at most 1.5 (stretch)     ns      transistors, extracted
ramp_inl_1v0                                            0.03105    0.0406 to 0.05061     0.05473   at most 0.5               LSB     transistors, extracted
ramp_inl_0v5                                            0.004394   0.02814 to 0.07377    0.08308   at most 0.5               LSB     transistors, extracted
density_inl_1v0                                         0.07736    0.07736               0.1037    at most 1                 LSB     model
density_dnl_1v0                                         0.06513    0.06513               0.07248   at most 0.5               LSB     model
density_inl_0v5                                         0.06062    0.06826               0.1091    at most 1                 LSB     model
density_dnl_0v5                                         0.06531    0.07255               0.07571   at most 0.5               LSB     model
model_agreement                                         0          0                     1         at most 2                 LSB     model and transistors
power                                                   1.315      1.315                 1.315     at most 2.2               mW      transistors, extracted
logic_bench                                             0          0                     0         at most 0                         RTL
logic_reset                                             0          0                     0         at most 0                         RTL
flow_slack_slow                                         0.2848     0.2848                0.2848    at least 0                ns      routed netlist
flow_slack_fast                                         0.1048     0.1048                0.1048    at least 0                ns      routed netlist
flow_route_violations                                   0          0                     0         at most 0                         routed netlist
comparator_noise                                        38.12      49.41                 68.99     at most 150               uV rms  transistors, extracted
comparator_noise_stretch                                38.12      49.41                 68.99     at most 100 (stretch)     uV rms  transistors, extracted
converter_noise                                         57.79      68.36                 85.53     at most 150               uV rms  transistors, extracted
converter_noise_1v0                                     94.08      105.7                 121.4     at most 150               uV rms  transistors, extracted
latch_noise_construction                                -3.99      1.74                  1.74      at least -10, at most 10  %       transistors, extracted
held_node_k                                             -0.1178    -0.1178               -0.07274  at least -1, at most 1    %       transistors, extracted
held_node_curvature                                     0.005611   0.01898               0.05315   at most 0.25              LSB     transistors, extracted
trip_headroom                                           17.63                            54.49     at least 2                clocks  transistors, extracted
ramp_range_change                                       0.2227     0.3193                0.4213    at most 1                 LSB     transistors, extracted
noise_imbalance                                         1.311e-06  1.311e-06 to 0.03207  0.1088    at most 1000              uV      transistors, extracted
delay_late_decisions                                    0          0 to 0                0         at most 0                         transistors, extracted
offset, 1.0 V range, tt                                            38.99                                                     LSB     model
gain error, 1.0 V range, tt                                        5.053                                                     %       model
offset, 0.5 V range, tt                                            36.29                                                     LSB     model
gain error, 0.5 V range, tt                                        2.356                                                     %       model
converter noise at the top of the 1.0 V range, tt                  107.6                                                     uV rms  model
offset, 1.0 V range, ss_cold                                       39.35                                                     LSB     model
gain error, 1.0 V range, ss_cold                                   15.18                                                     %       model
offset, 0.5 V range, ss_cold                                       37.03                                                     LSB     model
gain error, 0.5 V range, ss_cold                                   12.4                                                      %       model
converter noise at the top of the 1.0 V range, ss_cold             95.34                                                     uV rms  model
offset, 1.0 V range, ff_hot                                        38.04                                                     LSB     model
gain error, 1.0 V range, ff_hot                                    -5.021                                                    %       model
offset, 0.5 V range, ff_hot                                        35                                                        LSB     model
gain error, 0.5 V range, ff_hot                                    -7.608                                                    %       model
converter noise at the top of the 1.0 V range, ff_hot              124.2                                                     uV rms  model
======================================================  =========  ====================  ========  ========================  ======  ======================
