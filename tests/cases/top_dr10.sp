whole circuit with its search 0.1 LSB above a decision boundary
* At tt without mismatch the open-loop output at the first trial (code 64 with the search unit on)
* crosses zero for 0.088 nA injected into o1n, and at code 65 for 5.978 nA, a step of 5.890 nA (DC
* sweeps of the injected current in the trim bench's circuit, on the extracted core). 0.677 nA puts
* that trial 0.1 LSB on the keep side, so a search that starts each bit from balance keeps the MSB
* and ends at code 64, and one that loses the close decision ends at 63.
.param ioffset=0.677n
.include $ROOT/benches/top_circuit.inc
.end
