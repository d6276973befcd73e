TAP supply current, cell alone between the rails
X1 vdd 0 TAP
Vdd vdd 0 {vdd}
.control
op
let idd_na = -i(Vdd) * 1e9
print idd_na
.endc
.end
