# Design failures

Each failure met while designing Fortiq: its symptom, cause, fix and the run that showed it.
Figures are from schematic simulations (ngspice, SG13G2 models) unless an entry says otherwise.
