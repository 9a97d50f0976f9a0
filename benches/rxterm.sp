rxterm resistance and centre-tap capacitance
ip 0 padp dc 1m
in padn 0 dc 1m
xdut padp padn ct 0 rxterm
vac ctac 0 dc 0 ac 1
xac padp2 padn2 ctac 0 rxterm
rp padp2 0 1g
rn padn2 0 1g
.control
op
let rdiff = (v(padp) - v(padn)) / 1m
echo "r_ohm = $&rdiff"
ac lin 1 1meg 1meg
let cct = -imag(i(vac)) / (2 * pi * 1e6)
echo "ct_pf = $&cct"
.endc
.end
