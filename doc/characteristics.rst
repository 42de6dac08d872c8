.. Written by tools/datasheet.py from the sign-off run named below; do not edit by hand.

Figures of the clean-clone CI run at 52ab88c on 2026-12-25.

=================================================  ========  ==================  ========  ======================  ======  =================================
Row                                                Min       Typ (tt)            Max       Limit                   Unit    Source
=================================================  ========  ==================  ========  ======================  ======  =================================
convert_1v0_typ                                    0.05626   0.05626             0.05626   at most 2               LSB     transistors, comparator extracted
convert_0v5_typ                                    0.2876    0.2876              0.2876    at most 2               LSB     transistors, comparator extracted
convert_0v5_corners                                0.1138    0.1138 to 0.4526    0.7918    at most 3               LSB     transistors, comparator extracted
noise                                              54.39     56.5 to 88.5        103.5     at most 150             uV rms  transistors, comparator extracted
noise_stretch                                      54.39     56.5 to 88.5        103.5     at most 100 (stretch)   uV rms  transistors, comparator extracted
delay_variation                                    0.03699   0.04938 to 0.06019  0.07758   at most 3               ns      transistors, comparator extracted
delay_variation_stretch                            0.03699   0.04938 to 0.06019  0.07758   at most 1.5 (stretch)   ns      transistors, comparator extracted
ramp_inl_1v0                                       0.01243   0.01778 to 0.05874  0.08732   at most 0.5             LSB     transistors, comparator extracted
ramp_inl_0v5                                       0.005997  0.02321 to 0.07172  0.1327    at most 0.5             LSB     transistors, comparator extracted
density_inl_1v0                                    0.07467   0.09719             0.1504    at most 1               LSB     model
density_dnl_1v0                                    0.08764   0.08764             0.1096    at most 0.5             LSB     model
density_inl_0v5                                    0.09167   0.1122              0.2061    at most 1               LSB     model
density_dnl_0v5                                    0.1212    0.1212              0.1331    at most 0.5             LSB     model
model_agreement                                    0         0                   1         at most 2               LSB     model and transistors
power                                              1.13      1.13                1.13      at most 2.2             mW      transistors, comparator extracted
logic_bench                                        0         0                   0         at most 0                       RTL
logic_reset                                        0         0                   0         at most 0                       RTL
flow_slack_slow                                    0.2848    0.2848              0.2848    at least 0              ns      routed netlist
flow_slack_fast                                    0.1048    0.1048              0.1048    at least 0              ns      routed netlist
flow_route_violations                              0         0                   0         at most 0                       routed netlist
held_node_k                                        -0.1172   -0.1172             -0.05655  at least -1, at most 1  %       transistors, comparator extracted
held_node_curvature                                0.01069   0.01278             0.09824   at most 0.25            LSB     transistors, comparator extracted
trip_headroom                                      6.955                         51.35     at least 2              clocks  transistors, comparator extracted
ramp_range_change                                  0.2158    0.3179              0.4213    at most 1               LSB     transistors, comparator extracted
delay_late_decisions                               0         0 to 0              0         at most 0                       transistors, comparator extracted
offset, 1.0 V range, tt                                      38.42                                                 LSB     model
gain error, 1.0 V range, tt                                  4.415                                                 %       model
offset, 0.5 V range, tt                                      36.3                                                  LSB     model
gain error, 0.5 V range, tt                                  2.061                                                 %       model
comparator noise with the latch estimate, tt                 159.1                                                 uV rms  model
offset, 1.0 V range, ss_cold                                 38.71                                                 LSB     model
gain error, 1.0 V range, ss_cold                             14.65                                                 %       model
offset, 0.5 V range, ss_cold                                 36.86                                                 LSB     model
gain error, 0.5 V range, ss_cold                             12.13                                                 %       model
comparator noise with the latch estimate, ss_cold            117.2                                                 uV rms  model
offset, 1.0 V range, ff_hot                                  37.63                                                 LSB     model
gain error, 1.0 V range, ff_hot                              -5.772                                                %       model
offset, 0.5 V range, ff_hot                                  35.13                                                 LSB     model
gain error, 0.5 V range, ff_hot                              -7.929                                                %       model
comparator noise with the latch estimate, ff_hot             251.9                                                 uV rms  model
=================================================  ========  ==================  ========  ======================  ======  =================================
