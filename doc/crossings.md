# The blocks' shortest benches at the crossings

Written by `make crossings` (scripts/crossings.tcl) on 2026-12-23 09:57 UTC,
schematic; not edited by hand. ss_bcs_cold: slow process at 0 C with the bcs resistors, capacitors and
bipolars; ff_wcs_hot: fast process at 70 C with the wcs ones. Each deck ran as in the sign-off, nominal
devices (no mismatch). The rows' bounds are those of signoff/fukar.toml; the judgement is in doc/review.md.

| crossing | bench | figures |
|---|---|---|
| ss_bcs_cold | bank | leak_na = 6.439e-06; ceff_pf = 207.3 |
| ss_bcs_cold | lim | leak075_na = 6.404; leak080_na = 13.78; i115_ua = 650.6; vclamp500u_v = 1.132; toff_ns = 14.91; varr_max_v = 1.298; istart_pct = 0.7045 |
| ss_bcs_cold | lim_loop | pm_deg = 52.04 |
| ss_bcs_cold | pgstart | rise_10u_v = 0.6172; rise_1m_v = 0.6047; rise_v = 0.6172 |
| ss_bcs_cold | rect5 | irect_ua115 = 392.4 |
| ss_bcs_cold | sens | inet_ua70 = 12.21; p_pins_uw70 = 17.97; vout_v = 1.003 |
| ss_bcs_cold | ovp | vmax_a = 1.247; vmax_b = 1.263; vout_max_v = 1.263; vpair_max_v = 1.263 |
| ff_wcs_hot | bank | leak_na = 6.439e-06; ceff_pf = 246.7 |
| ff_wcs_hot | lim | leak075_na = 579.3; leak080_na = 1010; i115_ua = 1115; vclamp500u_v = 0.9733; toff_ns = 13.75; varr_max_v = 1.006; istart_pct = 2.719 |
| ff_wcs_hot | lim_loop | pm_deg = 56.65 |
| ff_wcs_hot | pgstart | rise_10u_v = 0.6237; rise_1m_v = 0.6128; rise_v = 0.6237 |
| ff_wcs_hot | rect5 | irect_ua115 = 325.2 |
| ff_wcs_hot | sens | inet_ua70 = 11.2; p_pins_uw70 = 14.72; vout_v = 0.8109 |
| ff_wcs_hot | ovp | vmax_a = 0.9156; vmax_b = 0.9548; vout_max_v = 0.9548; vpair_max_v = 0.9548 |
