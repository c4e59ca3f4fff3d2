# Rows as a configuration names them (name, figure, stretch, corners), for the tests
# of bench/crossings.py against crossings_ff_hot_vcc3.log; no limits: signoff judges.

[[spec]]
name = "function_tt"
figure = "dc.err_mv"
corners = ["tt"]

[[spec]]
name = "function"
figure = "dc.err_mv"

[[spec]]
name = "gain_error"
figure = "dc.gain_error_pct"

[[spec]]
name = "gain_error_stretch"
figure = "dc.gain_error_pct"
stretch = true

[[spec]]
name = "offset"
figure = "dc.vos_abs_mv"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"

[[spec]]
name = "ripple"
figure = "ripple.rejection_db"

[[spec]]
name = "settling"
figure = "settle.settle_us"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"

[[spec]]
name = "power_order_out"
figure = "powerup.out_max_v"

[[spec]]
name = "power_order_overshoot"
figure = "powerup.out_over_mv"

[[spec]]
name = "power_order_rail_current"
figure = "powerup.irsp_off_ua"

[[spec]]
name = "power_order_final"
figure = "powerup.err_final_mv"

[[spec]]
name = "current_limit_low"
figure = "overdrive.is_lim_ua"

[[spec]]
name = "current_limit_high"
figure = "overdrive.is_lim_ua"

[[spec]]
name = "overdrive_recovery"
figure = "overdrive.recover_us"

[[spec]]
name = "loop_gain_margin"
figure = "loop.gm_db"

[[spec]]
name = "settle_fall"
figure = "settle.settle_fall_us"

[[spec]]
name = "offset_systematic"
figure = "dc.vos_abs_mv"

[[spec]]
name = "offset_3sigma"
figure = "dc.vos_mv"
stretch = true
[[spec]]
name = "phase_margin_fastest_loop"
figure = "loop.pm_deg"
corners = ["ff_cold_bcs"]
