Lemfill unity-gain buffer offset after stabilization, no skew
.options method=gear reltol=1e-4
.include $ROOT/spice/lemfill.spice
.include $ROOT/spice/phase_gen_cosim.spice

.param main_skew=0
.include $ROOT/benches/buffer_run.spice
.end
