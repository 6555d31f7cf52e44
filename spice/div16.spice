* Divide-by-16 feedback divider
.subckt div16 vdd vss clk rst q
* Chain four halving stages
x1 vdd vss clk rst q1 tspc_div2
x2 vdd vss q1 rst q2 tspc_div2
x3 vdd vss q2 rst q3 tspc_div2
x4 vdd vss q3 rst q tspc_div2
.ends div16
