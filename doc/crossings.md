# The blocks' shortest benches at the crossings

Written by `make crossings` (scripts/crossings.tcl) on 2026-12-24 00:23 UTC,
extracted fk_rect_stage, fk_limiter (capacitance only) with the other cells' schematics; not edited by hand.
ss_bcs_cold: slow process at 0 C with the bcs resistors, capacitors and bipolars; ff_wcs_hot: fast process at
70 C with the wcs ones. Each deck ran as in the sign-off, nominal devices (no mismatch). The rows' bounds are
those of signoff/fukar.toml; the judgement is in doc/design_review.rst. The runs ran four at a time, one
ngspice thread each.

| crossing | bench | figures |
|---|---|---|
| ss_bcs_cold | bank | leak_na = -0; ceff_pf = 207.3 |
| ss_bcs_cold | lim | leak075_na = 6.409; leak080_na = 13.78; i115_ua = 654.6; vclamp500u_v = 1.131; toff_ns = 13.64; varr_max_v = 1.3; istart_pct = 0.6987 |
| ss_bcs_cold | lim_loop | pm_deg = 50.1 |
| ss_bcs_cold | pgstart | rise_200n_v = 0.6463; rise_1u_v = 0.652; rise_10u_v = 0.6326; rise_1m_v = 0.6155; rise_v = 0.652 |
| ss_bcs_cold | rect5 | irect_ua115 = 399.8 |
| ss_bcs_cold | sens | inet_ua70 = 12.73; p_pins_uw70 = 18.67; vout_v = 1.003 |
| ss_bcs_cold | ovp | vmax_a = 1.247; vmax_b = 1.262; vout_max_v = 1.262; vpair_max_v = 1.262 |
| ff_wcs_hot | bank | leak_na = -0; ceff_pf = 246.7 |
| ff_wcs_hot | lim | leak075_na = 579.4; leak080_na = 1011; i115_ua = 1109; vclamp500u_v = 0.9731; toff_ns = 14.92; varr_max_v = 1.011; istart_pct = 2.742 |
| ff_wcs_hot | lim_loop | pm_deg = 52.72 |
| ff_wcs_hot | pgstart | rise_200n_v = 0.6651; rise_1u_v = 0.6474; rise_10u_v = 0.6369; rise_1m_v = 0.6295; rise_v = 0.6651 |
| ff_wcs_hot | rect5 | irect_ua115 = 340.3 |
| ff_wcs_hot | sens | inet_ua70 = 12.85; p_pins_uw70 = 16.5; vout_v = 0.8148 |
| ff_wcs_hot | ovp | vmax_a = 0.9165; vmax_b = 0.9532; vout_max_v = 0.9532; vpair_max_v = 0.9532 |
