[[spec]]
name = "gain"
figure = "channel.gain_mv_fc"

[[spec]]
name = "margin"
figure = "loop.phase_margin_deg"

[[spec]]
name = "match"
figure = "fit.peak_error_pct"
