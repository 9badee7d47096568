* operating-point options of every bench deck
* Source stepping from the start, like a power-up, and 10 GOhm from every node to ground.
* Plain Newton with gmin stepping ended on false solutions that it took for converged
* (ibias near -1e15 V, or LA1 with its outputs below ground), so it is not tried first.
* With 1 TOhm source stepping failed at ss_cold.
.option rshunt=1e10 noopiter gminsteps=0
