.subckt fill_channel avdd vss inp inn int_p int_n ib ib_rep ch ch_b on on_b sh sh_b t3 t2 t1 t0 tb3 tb2 tb1 tb0

* INPUT CHOPPER
Xinput avdd vss inp inn chopped_p chopped_n ch ch_b chopper

* CHOPPED OTA
Xota avdd vss chopped_p chopped_n ota_p ota_n ib t3 t2 t1 t0 tb3 tb2 tb1 tb0 ota_cmfb chop_ota

* OUTPUT CHOPPER
Xoutput avdd vss ota_p ota_n demod_p demod_n ch ch_b chopper

* FILL-IN MULTIPLEXER
Xmux avdd vss demod_p demod_n int_p int_n on on_b sh sh_b ib_rep fill_mux

.ends fill_channel
