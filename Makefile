PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff pending sim clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the pending list is printed whatever the verdict
signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@grep -Ev '^[[:space:]]*(#|$$)' signoff/pending || true

sim:
	$(SIGNOFF) sim signoff/bodia.toml tran --corner tt

clean:
	rm -rf build
