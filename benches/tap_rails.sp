tap_rails: static current between the rails through a lone ember_tap
* A tap holds no device, so any current here is a path drawn between the rails.

xtap vdd 0 ember_tap
vsupply vdd 0 {vdd}

.control
op
let rail_ua = abs(i(vsupply)) * 1e6
echo "rail_ua = $&rail_ua"
.endc
.end
