* The drawn core's extraction has about 4,300 coupling capacitors, which fill in SPARSE's matrix:
* one operating point of it took 46 s there and 1.2 s under KLU. A noise analysis, which KLU
* refuses, sets 'option sparse' in its control block first.
.options klu
