# ----------------------------------------------------------------------------
# Makefile    views of every drawable kit, pictures, tests and sign-off
# ----------------------------------------------------------------------------

KITS     := sky130 sg13g2
PISGEN   := target/debug/pisgen
PYTHON   ?= python3
WORKERS  ?= 2

.PHONY: all views pictures test test-rust test-python rings signoff $(PISGEN)

all: views

$(PISGEN):
	cargo build --quiet

views: $(PISGEN)
	@for kit in $(KITS); do $(PISGEN) build --kit $$kit --out build || exit 1; done

# ============================================================================
# Pictures
# ============================================================================

pictures: views
	$(PYTHON) doc/render_layouts.py

# ============================================================================
# Tests
# ============================================================================

test: test-rust test-python rings signoff

test-rust:
	@start=$$(date +%s); cargo test; status=$$?; \
	echo "time  cargo test $$(( $$(date +%s) - start )) s"; exit $$status

test-python: views
	@start=$$(date +%s); $(PYTHON) -m pytest -q -n $(WORKERS) --dist loadgroup tests/python; status=$$?; \
	echo "time  python tests $$(( $$(date +%s) - start )) s"; exit $$status

rings: views
	@start=$$(date +%s); status=0; \
	for kit in $(KITS); do $(PYTHON) checks/rings.py --kit $$kit build/$$kit/gds/*.gds || { status=1; break; }; done; \
	echo "time  rings $$(( $$(date +%s) - start )) s"; exit $$status

signoff: views
	@for kit in $(KITS); do \
	    start=$$(date +%s); \
	    signoff run signoff/nsq.toml -D kit=$$kit; status=$$?; \
	    echo "time  signoff run $$kit $$(( $$(date +%s) - start )) s"; \
	    [ $$status -eq 0 ] || exit $$status; \
	done
