* Behavioural stand-in for ss_sampler (not a product cell): ideal switches onto 20 fF.
.subckt ss_sampler inp inn clk clkb outp outn vdd vss
s1 inp outp clk vss swm
s2 inn outn clk vss swm
ch1 outp vss 20f
ch2 outn vss 20f
.model swm sw vt=0.6 vh=0.01 ron=200 roff=1e12
.ends ss_sampler
