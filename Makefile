TANSEL = python3 -m tansel.cli
DEVICES = --device nfet_g5v0d10v5 --device pfet_g5v0d10v5

.PHONY: lut lut-cases test

lut:
	$(TANSEL) lut build $(DEVICES) --corners tt,ss,ff,sf,fs

# the reduced tables that the unit tests read
lut-cases:
	$(TANSEL) lut build $(DEVICES) --corners tt --lengths 1,8 --vgs-step 0.1 --out tests/cases/lut

test:
	python3 -m pytest -q
