# sequencer: testbench and reset test, then the OpenROAD flow
CONFIG ?= signoff/finmac.toml

.PHONY: logic flow

logic:
	signoff sim $(CONFIG) logic --corner tt
	signoff sim $(CONFIG) flow --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt
