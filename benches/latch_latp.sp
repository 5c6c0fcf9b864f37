latch_latp: GATE to Q of ember_latp_1 and sg13g2_dlhq_1 at the nominal point
* Written by `python -m ember.benches --write benches` from ember/benches/decks.py; do not edit.

vsupply vdd 0 {vdd}

* GATE with the nominal 20-80 % slew, D settled before every rise
vgate gate 0 pwl(0n 0 1n 0 1.161n {vdd} 2n {vdd} 2.161n 0 4n 0
+ 4.161n {vdd} 5n {vdd} 5.161n 0 7n 0 7.161n {vdd} 8n {vdd}
+ 8.161n 0)
vd d 0 pwl(0n 0 2.5n 0 2.661n {vdd} 5.5n {vdd} 5.661n 0)

* both latches, each Q with the nominal load
xlatp d gate q vdd 0 ember_latp_1
xkit kit_q d gate vdd 0 sg13g2_dlhq_1
cload_q q 0 5f
cload_kit_q kit_q 0 5f

.control
set wr_singlescale
set wr_vecnames
tran 1p 9n 0 1p
wrdata wave.txt v(gate) v(d) v(q) v(kit_q)
echo "pattern done"
.endc
.end
