Lemfill unity-gain buffer settling from a 2 mV skew of the main pair
.options method=gear reltol=1e-4
.include $ROOT/spice/lemfill.spice
.include $ROOT/spice/phase_gen_cosim.spice

.param main_skew=2m
.include $ROOT/benches/buffer_run.spice
.end
