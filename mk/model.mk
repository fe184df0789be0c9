# The Verilog-A model of the macro's signal path: model/rqm.va, compiled by OpenVAF.
# Included from the top Makefile; every path is relative to the repository root.
#
#   make model    build/model/rqm.osdi (ngspice loads it with pre_osdi); the model and lockin
#                 benches of signoff/romquadmult.toml need it

MODEL_OSDI := build/model/rqm.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/rqm.va
	@mkdir -p build/model
	openvaf model/rqm.va -o $@

# CI's signoff run and the typical table run the model's benches: the model comes first.
signoff typical: $(MODEL_OSDI)

# The typical table runs the model's benches too.
BENCHES += model lockin
