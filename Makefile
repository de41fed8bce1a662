# errandtiles: every build goes to build/ (never committed); every target is reproducible from source.
#   make          draw every reference and gallery cell (build/cells)
#   make test     the Tcl tests, the ring stand-in check, then signoff; ends "N passed, N failed"
#   make bench    draw the gallery in one Magic session and print cells per second
#   make clean
SHELL := /bin/bash
CELL_FILES := cells/reference.tcl cells/gallery.tcl
LIB := $(wildcard lib/errandtiles/*.tcl lib/errandtiles/*.py) bin/errandtiles
# Cells that hold no device (lone guard rings): signoff's lvs can't judge them, checks/ring_lvs.py
# stands in (see signoff/pending). Common-centroid cells as "name:cc" ("one": a single device).
# Both lists come from the generators' own parsers (cells/list.tcl).
RING_CELLS = $(shell tclsh cells/list.tcl rings $(CELL_FILES))
CC_CELLS = $(shell tclsh cells/list.tcl centroids $(CELL_FILES))
PYTHON_EXE ?= python3

.PHONY: all test bench check-rings check-centroids clean
all: build/cells/.stamp

build/cells/.stamp: $(CELL_FILES) $(LIB)
	@mkdir -p build/cells
	cat $(CELL_FILES) > build/cells.all.tcl
	bin/errandtiles --file build/cells.all.tcl --stats out=build/cells
	@touch $@

test: all
	bash tests/run

check-rings: all
	@fail=0; for c in $(RING_CELLS); do \
	  python3 checks/ring_lvs.py build/cells/$$c.mag build/cells/$$c.spice $$c || fail=1; \
	done; exit $$fail

# Every common-centroid cell must pass; a cell drawn with cc 0 is reported with its offset; a
# cell of one device is not judged, and says so.
check-centroids: all
	@fail=0; for e in $(CC_CELLS); do c=$${e%:*}; cc=$${e#*:}; \
	  case $$cc in \
	    one) echo "NOT JUDGED $$c: one device, no centroid to match"; continue ;; \
	    0) out=$$($(PYTHON_EXE) checks/centroids.py build/cells/$$c.gds --report); rc=$$? ;; \
	    *) out=$$($(PYTHON_EXE) checks/centroids.py build/cells/$$c.gds); rc=$$? ;; \
	  esac; echo "$$out" | tail -n 1; [ $$rc -eq 0 ] || fail=1; \
	done; exit $$fail

# Cold: an empty core cache, so each rppd size is drawn by the kit's PCell in KLayout first.
# Warm: the cores cached by the cold run, the Magic drawing alone.
bench:
	rm -rf build/bench && mkdir -p build/bench
	ERRANDTILES_CACHE=build/bench/cores bin/errandtiles --file cells/gallery.tcl --stats out=build/bench/cold
	ERRANDTILES_CACHE=build/bench/cores bin/errandtiles --file cells/gallery.tcl --stats out=build/bench/warm

clean:
	rm -rf build
