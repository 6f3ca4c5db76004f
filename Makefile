TANSEL = python3 -m tansel.cli
DEVICES = --device nfet_g5v0d10v5 --device pfet_g5v0d10v5

.PHONY: lut lut-cases size update predict layout structure floorplan test studies

lut:
	$(TANSEL) lut build $(DEVICES) --corners tt,ss,ff,sf,fs

size:
	$(TANSEL) size preamp --spec specs/preamp.toml
	$(TANSEL) size trimdac --bits 6 --range 0.3

# the committed netlist, schematic and symbols are refreshed only on request, so that signoff's rebuilt check compares them
update:
	cp build/design/preamp/preamp.spice build/design/preamp/preamp.sch build/design/preamp/preamp.sym \
		build/design/preamp/clockgen.sym design/preamp/
	mkdir -p design/trimdac
	cp build/design/trimdac/trimdac.spice build/design/trimdac/trimdac.sch build/design/trimdac/trimdac.sym \
		design/trimdac/

predict:
	$(TANSEL) predict preamp
	$(TANSEL) predict trimdac

layout:
	$(TANSEL) layout preamp
	$(TANSEL) layout trimdac

structure:
	$(TANSEL) structure preamp
	$(TANSEL) structure trimdac

# the floorplan pictures in doc/preamp.rst and doc/trimdac.rst, rendered from the layouts in batch
floorplan: layout
	python3 doc/figures/floorplan.py build/gds/preamp.gds doc/figures/preamp_floorplan.png
	python3 doc/figures/floorplan.py build/gds/trimdac.gds doc/figures/trimdac_floorplan.png

# the reduced tables that the unit tests read
lut-cases:
	$(TANSEL) lut build $(DEVICES) --corners tt --lengths 1,8 --vgs-step 0.1 --out tests/cases/lut

test:
	python3 -m pytest -q

STUDIES = clockgen_gap_tt clockgen_gap_ss clockgen_gap_ff sensor_chopping trimdac_settling

# one run folder per deck, so that ngspice writes nothing into the repository
studies:
	@set -e; for deck in $(STUDIES); do \
		mkdir -p build/studies/$$deck; \
		(cd build/studies/$$deck && ngspice -b ../../../studies/$$deck.sp > ngspice.log 2>&1); \
		grep -E '^[a-z0-9_]+ = [^ ]+$$' build/studies/$$deck/ngspice.log > build/studies/$$deck/figures.txt; \
		sed "s/^/$$deck /" build/studies/$$deck/figures.txt; \
	done
