digstack wake-up from power-down under a -15 dBm carrier
.option num_threads=1 interp
.include $ROOT/cells/pa.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/function_run.spice
.end
