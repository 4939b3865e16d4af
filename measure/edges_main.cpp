// The `edges` command: period, duty, phase and I/Q spacing from ngspice wrdata
// files. Its command line is in docs/interfaces.md ("Edge measurement").
#include <iostream>

#include "edges.hpp"

int main(int argc, char** argv) { return edges::run_cli(argc, argv, std::cout, std::cerr); }
