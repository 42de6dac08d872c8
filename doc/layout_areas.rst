.. Written by tools/datasheet.py from the sign-off run named below; do not edit by hand.

Drawn blocks, from the layout figures of the clean-clone CI run at 6f293b9 on 2026-12-26.

========================  ==========  ===========
block                     area (um2)  wiring (fF)
========================  ==========  ===========
sample-and-hold           7130        64.4
ramp and capacitor bank   20847       237.7
bias                      4323        349.0
preamplifier              4675        426.7
latch                     843         141.4
down-shifter              51          2.4
up-shifter (one of five)  163         11.6
========================  ==========  ===========
