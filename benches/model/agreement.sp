vicslope whole circuit, held inputs of one range converted back to back for the model's agreement
* The agreement bench writes nconv, rng, vin1..vin3, t1, tstop and the code names ahead of this deck.
.include spice/vicslope.spice
.include benches/include/ctrl_cosim.spice
.include benches/include/convert_bench.spice
.end
