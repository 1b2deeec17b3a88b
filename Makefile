# FINMAC: builds, benches and tests. Every bench goes through signoff, which supplies the models and corners.
CONFIG := signoff/finmac.toml
export PDK_ROOT ?= /opt/pdk
CORNER ?= tt
VDD ?=
TEMP ?=
AT_FLAG := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all rtl typ mc trim wake model writesweep writemargin wholedense test signoff check clean

all: rtl

rtl: build/rtl/seq.vvp build/rtl/seq_cells.sp build/kit/sg13g2_stdcell.spice

# The standard cells' transistor netlist, copied from the kit, since decks name no kit path.
build/kit/sg13g2_stdcell.spice: $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
	mkdir -p build/kit
	cp $< $@

build/rtl/seq.vvp: rtl/seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/seq_cells.sp: rtl/seq.sv rtl/seq_synth.tcl rtl/seq_spice.py
	mkdir -p build/rtl
	yosys -q -c rtl/seq_synth.tcl
	python3 rtl/seq_spice.py build/rtl/seq_mapped.v $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

# the codes that each converter read for MAC 0 to 7, and the trim code, from the bench's log
typ: rtl layout
	signoff sim $(CONFIG) whole --corner tt --samples 0 $(AT_FLAG) --out build/typ
	@cat build/typ/spec/whole/*/command.log | sed -n '/^MAC  /,/^TRIM /p'

SAMPLES ?= 20
JOBS ?= $(shell nproc)

mc: rtl
	signoff sim $(CONFIG) write mac comparator -j $(JOBS) --corner $(CORNER) --samples $(SAMPLES) --out build/mc $(AT_FLAG)
	python3 -m finmac.mcstats --corner $(CORNER) --write build/mc/spec/write --mac build/mc/spec/mac \
	  --comparator build/mc/spec/comparator

trim: rtl
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0 $(AT_FLAG)

wake: rtl
	signoff sim $(CONFIG) wake --corner $(CORNER) --samples 0 $(AT_FLAG)

# write flip time and failures against supply, boost on and off
writesweep:
	python3 tools/write_sweep.py --samples $(SAMPLES) --out build/writesweep
	python3 -m tools.plot_write_sweep build/writesweep/write_sweep.csv --out doc/write_sweep.png

# Highest offset on NEG at which every sample still writes, boost on and off, at ss, 1.08 V, -40 C. The offset
# source sits in a patched copy of the project under build/writemargin, never in the product's nbl.
MARGIN_SAMPLES ?= 40

writemargin: rtl layout
	python3 -m tools.write_margin --samples $(MARGIN_SAMPLES) --jobs $(JOBS) --out build/writemargin
	python3 -m tools.plot_write_margin build/writemargin/write_margin.csv --out doc/write_margin.png

# the error and noise model, fitted from its own block runs at one corner, nominal and two mismatch samples
model: rtl
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 2 $(AT_FLAG)

# the whole bench on the denser write pattern (every row written, both polarities in every column), outside CI
wholedense: rtl layout
	sed 's/finmac.wholebench"/finmac.wholebench --dense"/' $(CONFIG) > build/whole_dense.toml
	signoff sim build/whole_dense.toml whole --corner $(CORNER) --samples 0 --out build/wholedense

test:
	python3 -m pytest -q tests

signoff: rtl layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; signoff run $$config || exit 1; done

clean:
	rm -rf build

check: test signoff

include mk/logic.mk
include mk/layout.mk
