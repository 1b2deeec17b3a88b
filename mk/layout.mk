# Drawn column: KLayout draws it, Magic extracts it, and signoff judges DRC, LVS and the extraction.
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
COLUMN_CONFIG := signoff/column.toml

.PHONY: layout extract pex

# The script is cheap, so the GDS is always drawn afresh.
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/column.py

extract: layout
	signoff extract $(COLUMN_CONFIG) column --to build/extracted

pex: extract
	signoff run $(COLUMN_CONFIG) --only drc,lvs,pex -v
	signoff sim $(COLUMN_CONFIG) nbl --corner $(CORNER)
