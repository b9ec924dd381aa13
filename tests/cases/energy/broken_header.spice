* a header whose model library is absent
.lib '/nonexistent/cornerMOSlv.lib' mos_tt
.temp 25
.param vdd=1.2
