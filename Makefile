CONFIG := signoff/pa.toml

.PHONY: test ramp signoff clean

test:
	tclsh tests/run.tcl

ramp:
	signoff sim $(CONFIG) ramp --corner tt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
