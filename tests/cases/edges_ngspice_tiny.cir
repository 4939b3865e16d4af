* Generator of tests/cases/edges_ngspice_tiny.dat, a real ngspice wrdata file
* for measure/tests/test_edges.cpp: a 1 GHz sine about 0.6 V and a 1 GHz pulse
* (20 ps edges, rising through 0.6 V at 0.11 ns). Run from the project root:
*   ngspice -b tests/cases/edges_ngspice_tiny.cir
v1 a 0 sin(0.6 0.6 1e9)
v2 b 0 pulse(0 1.2 0.1n 20p 20p 0.48n 1n)
r1 a 0 1k
r2 b 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 3n
wrdata tests/cases/edges_ngspice_tiny.dat v(a) v(b)
.endc
.end
