* Behavioural stand-in for ss_pump (not a product cell): Gm from the held pair into vctl while en.
* gms is the signed transconductance; its sign sets the loop's sign against the oscillator's Kvco.
.subckt ss_pump inp inn en ib vctl vdd vss gms=5u
gp vss vctl value = {gms*(v(inp)-v(inn))*(v(en) > 0.6 ? 1 : 0)}
.ends ss_pump
