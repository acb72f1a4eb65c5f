# DRUHM I channel
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: sim test pytest signoff pending clean

sim:
	signoff sim signoff/druhm.toml channel --corner $(CORNER)

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. The verdict is the last line of each run.
signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
