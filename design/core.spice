* Sampler core: both bootstrapped switches and the comparator, the drawn block

.subckt core inp inn topp topn track clkc outp outn vdd vss
Xswitchp inp topp track vdd vss bootswitch
Xswitchn inn topn track vdd vss bootswitch
Xcompare topp topn clkc outp outn vdd vss comparator

.ends core
