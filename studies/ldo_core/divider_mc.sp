* feedback divider alone, tap ratio referred to VOUT for one mismatch sample
.include corner.spice
.include divider.spice
vsense sense 0 1.2
.control
op
let vout_equivalent = 0.6 * 1.2 / v(fb)
echo "vout_equivalent = $&vout_equivalent"
.endc
.end
