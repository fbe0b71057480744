* SUPPLY, 1 OHM AND 1 NH, NO DECOUPLING
.param ripple_low=0 ripple_high=0 ripple_delay=0
Vsupply vdd_dc 0 pwl(0 0 10n {vdd})
Vripple vdd_src vdd_dc pulse({ripple_low} {ripple_high} {ripple_delay} 200p 200p 99.8n 200n)
Rsupply vdd_src vdd_l 1
Lsupply vdd_l vdd 1n
