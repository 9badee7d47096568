* operating-point options of every bench deck
* Source stepping from the start, like a power-up, and 1 TOhm from every node to ground.
* Plain Newton with gmin stepping ended on false solutions that it took for converged
* (ibias near -1e15 V, or LA1 with its outputs below ground), so it is not tried first.
.option rshunt=1e12 noopiter gminsteps=0
