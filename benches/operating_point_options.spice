* operating-point options of every bench deck
* Source stepping from the start, like a power-up, and 1 GOhm from every node to ground.
* Plain Newton with gmin stepping ended on false solutions that it took for converged
* (ibias near -1e15 V, or LA1 with its outputs below ground), so it is not tried first.
* Source stepping failed at 3 to 5 of 90 trim searches with 10 GOhm to 1 TOhm, none
* with 1 GOhm; the shunt adds no noise of its own.
.option rshunt=1e9 noopiter gminsteps=0
