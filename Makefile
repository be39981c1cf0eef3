PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test generated unit signoff pending

run:
	signoff sim signoff/ovem.toml carrier --corner tt

test: generated unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

generated:
	$(PYTHON) cells/gen_network.py
	$(PYTHON) cells/gen_bandgap.py
	git diff --exit-code -- cells
