* feedback divider tap, as the VOUT shift that it gives with VREF at 0.6 V
xdut top tap 0 0 divider_feedback
vtop top 0 1.2

.control
op
let vout_shift_mv = (0.6 * 1.2 / v(tap) - 1.2) * 1000
echo "vout_shift_mv = $&vout_shift_mv"
.endc
.end
