PYTHON ?= python3
KITS := sky130A ihp-sg13g2
CONFIGS := signoff/primitives_sky130.toml signoff/primitives_sg13g2.toml signoff/fda_sky130.toml \
	signoff/fda_groups_sky130.toml signoff/fda_groups_sg13g2.toml
SOURCES := $(shell find titlay -name '*.py')
FDA := --block blocks/fda/description.py --sizes blocks/fda/sizes_sky130A.toml

.PHONY: all check test geometry capacitance signoff pending lock clean tables sizes

all: $(foreach kit,$(KITS),build/$(kit)/.built build/$(kit)/.patterns) build/sky130A/.fda_groups \
	build/sky130A/spice/fda.spice

build/%/.built: $(SOURCES)
	$(PYTHON) -m titlay.build --kit $* --out build/$*
	touch $@

# one small group of each pattern, and every group of the amplifier, as cells
build/%/.patterns: $(SOURCES)
	$(PYTHON) -m titlay.build --kit $* --out build/$* --patterns
	touch $@

build/sky130A/.fda_groups: blocks/fda/description.py blocks/fda/sizes_sky130A.toml $(SOURCES)
	$(PYTHON) -m titlay.build --kit sky130A --out build/sky130A $(FDA)
	touch $@

# the amplifier's netlist comes from its description until the schematic exists
build/sky130A/spice/fda.spice: blocks/fda/description.py blocks/fda/sizes_sky130A.toml $(SOURCES)
	PYTHONPATH=. $(PYTHON) blocks/fda/description.py sky130A blocks/fda/sizes_sky130A.toml $@

# committed, so only `make sizes` remakes them from the tables
sizes:
	$(PYTHON) blocks/fda/sizing.py

test: all
	$(PYTHON) -m pytest -q

# rings, dummies and centroids of every built cell against its description
geometry: all
	$(foreach kit,$(KITS),$(PYTHON) -m titlay.geometry --kit $(kit) \
	  $$(ls build/$(kit)/gds/*.gds | grep -v -e /pattern_ -e /fda_) && \
	  $(PYTHON) -m titlay.geometry --kit $(kit) --patterns \
	  $$(ls build/$(kit)/gds/pattern_*.gds | grep -v _placed) &&) \
	$(PYTHON) -m titlay.geometry --kit sky130A $(FDA) $$(ls build/sky130A/gds/fda_*.gds | grep -v _placed)

# extracted capacitance of the mirrored nets of every matched group cell
MATCHED_FDA := fda_pair fda_fold fda_fold_cascode fda_sum_cascode fda_sink fda_ab_nmos \
	fda_error_pair fda_error_load fda_error_cascode
MATCHED_PATTERNS := pattern_pair pattern_rail_pair pattern_stack pattern_four pattern_mirror
capacitance: all
	$(PYTHON) -m titlay.capacitance --kit sky130A --config signoff/fda_groups_sky130.toml $(FDA) $(MATCHED_FDA)
	$(PYTHON) -m titlay.capacitance --kit ihp-sg13g2 --config signoff/fda_groups_sg13g2.toml --patterns \
	  $(MATCHED_PATTERNS)

# every configuration runs even when one fails, and the target fails after
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.txt 2>&1; \
	  code=$$?; tail -n 25 build/$$(basename $$config .toml).signoff.txt; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.txt); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

check: pending test geometry capacitance signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# gm/ID, passive and mismatch tables, committed, so only `make tables` remakes them
TABLE_DEVICES := nmos_hv pmos_hv
TABLE_CORNERS := tt ss_hot ff_cold ss_cold
# sky130A also covers the other locked corners of the amplifier
TABLE_CORNERS_SKY130 := $(TABLE_CORNERS) ff_hot sf_hot fs_cold
TABLES := $(foreach device,$(TABLE_DEVICES),tables/sky130A/mismatch_$(device).csv) \
	$(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS_SKY130),tables/sky130A/$(device)_$(corner).csv)) \
	tables/sky130A/passives.csv

tables: $(TABLES)

tables/sky130A/nmos_hv_%.csv: titlay/tables.py titlay/kits/sky130a.py
	$(PYTHON) -m titlay.tables sweep --kit sky130A --device nmos_hv --corner $* --out $@

tables/sky130A/pmos_hv_%.csv: titlay/tables.py titlay/kits/sky130a.py
	$(PYTHON) -m titlay.tables sweep --kit sky130A --device pmos_hv --corner $* --out $@

tables/sky130A/passives.csv: titlay/tables.py
	$(PYTHON) -m titlay.tables passives --kit sky130A --out $@

tables/sky130A/mismatch_%.csv: titlay/tables.py titlay/mismatch.py titlay/netlist.py \
		titlay/description.py titlay/kits/sky130a.py
	$(PYTHON) -m titlay.tables mismatch --kit sky130A --device $* --out $@

# the same tables on ihp-sg13g2, whose devices load OSDI models
TABLES_SG13G2 := $(foreach device,$(TABLE_DEVICES),tables/ihp-sg13g2/mismatch_$(device).csv) \
	$(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),tables/ihp-sg13g2/$(device)_$(corner).csv)) \
	tables/ihp-sg13g2/passives.csv

tables: $(TABLES_SG13G2)

tables/ihp-sg13g2/nmos_hv_%.csv: titlay/tables.py titlay/bench.py titlay/kits/sg13g2.py
	$(PYTHON) -m titlay.tables sweep --kit ihp-sg13g2 --device nmos_hv --corner $* --out $@

tables/ihp-sg13g2/pmos_hv_%.csv: titlay/tables.py titlay/bench.py titlay/kits/sg13g2.py
	$(PYTHON) -m titlay.tables sweep --kit ihp-sg13g2 --device pmos_hv --corner $* --out $@

tables/ihp-sg13g2/passives.csv: titlay/tables.py titlay/bench.py titlay/kits/sg13g2.py
	$(PYTHON) -m titlay.tables passives --kit ihp-sg13g2 --out $@

tables/ihp-sg13g2/mismatch_%.csv: titlay/tables.py titlay/mismatch.py titlay/bench.py titlay/netlist.py \
		titlay/description.py titlay/kits/sg13g2.py
	$(PYTHON) -m titlay.tables mismatch --kit ihp-sg13g2 --device $* --out $@
