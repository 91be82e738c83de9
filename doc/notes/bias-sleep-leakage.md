# Bias sleep current

The first bias drew 0.87 uA from vdd at ff_hot with pdl high, almost three times the 0.3 uA aimed at for the whole IP.
Two short pfet_01v8_lvt devices did it: the pdl inverter's PMOS and the vbank divider's top switch, both at L 0.35 um, each leaked about 0.4 uA.
At ff_hot a pfet_01v8_lvt with Vgs 0 leaks about 0.42 uA per um of width at L 0.35 um, 67 nA at L 0.5 um, 6 nA at L 1 um and 1 nA at L 2 um, so L sets the sleep current of this block and W hardly matters.
Both devices now have L 2 um and the bus pull-up has L 1 um; bias and tail_filter together draw 120 nA at ff_hot, almost all of it from the output mirrors (L 2 um) into their pulled-down loads.
