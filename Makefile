PYTHON ?= python3
KITS := sky130A
CONFIGS := signoff/primitives_sky130.toml

.PHONY: all check test signoff pending lock clean

all: $(foreach kit,$(KITS),build/$(kit)/.built)

build/%/.built: $(shell find titlay -name '*.py')
	$(PYTHON) -m titlay.build --kit $* --out build/$*
	touch $@

test: all
	$(PYTHON) -m pytest -q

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

check: pending test signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
