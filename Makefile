PYTHON ?= python3
CONFIG := signoff/patvel.toml

.PHONY: all tables layout layout-picture test residue-tt signoff runtimes clean

all: tables layout

# gm/ID and delay tables for sizing
tables:
	$(PYTHON) -m measure.gmid --out build/tables --jobs 3

# ota_core and ota_cmfb as GDS, for signoff/ota.toml and the extracted stage benches
layout:
	$(PYTHON) layout/ota.py --out build/gds

# the picture in doc/, drawn by KLayout from the GDS above
layout-picture: layout
	klayout -zz -r layout/picture.py -rd gds="build/gds/ota_core.gds build/gds/ota_cmfb.gds" -rd out=doc/ota_layout.png

test:
	$(PYTHON) -m pytest -q tests

# the whole stage at the typical corner, residue error printed last
residue-tt:
	signoff sim $(CONFIG) residue --corner tt --samples 0

signoff:
	signoff run $(CONFIG)

# run times of the last sign-off run, for doc/runtimes.rst
RUN ?= local run
runtimes:
	$(PYTHON) -m measure.runtimes build/signoff/patvel/spec --run "$(RUN)" > doc/runtimes.rst

clean:
	rm -rf build
