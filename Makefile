# ------------------------------------------------------------------------------
# Makefile
# Build, checks and benches of the library and the up-converter
# ------------------------------------------------------------------------------

SHELL      := /bin/bash
CELL_FILES := cells/reference.tcl cells/gallery.tcl
LIB        := $(wildcard lib/errandtiles/*.tcl lib/errandtiles/*.py) bin/errandtiles

# Ring cells hold no device, so checks/ring_lvs.py stands in for signoff's lvs. Centroid
# entries read name:cc, where cc "one" marks a single device.
RING_CELLS = $(shell tclsh cells/list.tcl rings $(CELL_FILES))
CC_CELLS   = $(shell tclsh cells/list.tcl centroids $(CELL_FILES))
GUARD_CELLS = $(shell tclsh cells/list.tcl guards $(CELL_FILES))
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# Up-converter cells, each a connection table and a schematic
BLOCK        := blocks/bfsk_upconv
BLOCK_CELLS  := ppf modulator mixer driver bfsk_upconv
BLOCK_INPUTS := $(BLOCK)/cells.tcl $(foreach c,$(BLOCK_CELLS),$(BLOCK)/$(c).table $(BLOCK)/$(c).sch)
XSCHEMRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all blocks test datasheet sideband bench check-rings check-centroids check-guards study-short study-full study-mismatch clean

# ---- Cells -------------------------------------------------------------------

all: build/cells/.stamp build/blocks/.stamp

build/cells/.stamp: $(CELL_FILES) $(LIB)
	@mkdir -p build/cells
	cat $(CELL_FILES) > build/cells.all.tcl
	bin/errandtiles --file build/cells.all.tcl --stats out=build/cells
	@touch $@

# ---- Blocks ------------------------------------------------------------------

blocks: build/blocks/.stamp

# xschem writes into $HOME/.xschem, so it gets a HOME of its own under build/. Each symbol
# takes its pin order from the netlist of the cell's own schematic, so the cells are netlisted
# in turn and bfsk_upconv, which places the others, comes last. xschem would order a top's ports
# by a symbol of the same name beside its schematic, so the schematic is netlisted from
# $(BLOCK) and the old symbol is removed first.
build/blocks/.stamp: $(BLOCK_INPUTS) $(LIB)
	@mkdir -p build/blocks build/xschem-home/.xschem
	bin/errandtiles --file $(BLOCK)/cells.tcl $(foreach c,$(BLOCK_CELLS),--block $(BLOCK)/$(c).table) out=build/blocks
	for c in $(BLOCK_CELLS); do \
	  rm -f build/blocks/$$c.sym build/blocks/$$c.spice; \
	  cp $(BLOCK)/$$c.sch build/blocks/$$c.sch; \
	  HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "set top_is_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/blocks" \
	    -o $(CURDIR)/build/blocks $(BLOCK)/$$c.sch > build/blocks/$$c.xschem.log 2>&1 || exit 1; \
	  tclsh lib/errandtiles/block_sym.tcl $$c build/blocks/$$c.spice build/blocks/$$c.sym || exit 1; \
	done
	@touch $@

# ---- Tests and checks --------------------------------------------------------

test: all
	bash tests/run

check-rings: all
	@fail=0; for c in $(RING_CELLS); do \
	  $(PYTHON_EXE) checks/ring_lvs.py build/cells/$$c.mag build/cells/$$c.spice $$c || fail=1; \
	done; exit $$fail

# Cells drawn with cc 0 are only reported, as they are not meant to be common-centroid.
check-centroids: all
	@fail=0; for e in $(CC_CELLS); do c=$${e%:*}; cc=$${e#*:}; \
	  case $$cc in \
	    one) echo "NOT JUDGED $$c: one device, no centroid to match"; continue ;; \
	    0) out=$$($(PYTHON_EXE) checks/centroids.py build/cells/$$c.gds --report); rc=$$? ;; \
	    *) out=$$($(PYTHON_EXE) checks/centroids.py build/cells/$$c.gds); rc=$$? ;; \
	  esac; echo "$$out" | tail -n 1; [ $$rc -eq 0 ] || fail=1; \
	done; exit $$fail

# Each primitive alone, its ring strapped to any pin of its own; then the whole block, every
# ptap ring strapped to vss and every ntap ring to vdd or vdd_sw. The guard_ring cells are
# Magic's .mag, written to GDS first; the capacitor arrays hold no device that needs a ring.
check-guards: all
	@rm -rf build/guards && mkdir -p build/guards
	@mags="$(filter %:mag,$(GUARD_CELLS))"; { echo "crashbackups stop"; \
	  for e in $$mags; do c=$${e%:*}; echo "load $(CURDIR)/build/cells/$$c"; \
	    echo "gds write $(CURDIR)/build/guards/$$c.gds"; done; echo "quit -noprompt"; } > build/guards/write.tcl; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) build/guards/write.tcl </dev/null >build/guards/write.log 2>&1 || \
	  { echo "check-guards: Magic could not write the ring cells (build/guards/write.log)"; exit 1; }
	@fail=0; for e in $(GUARD_CELLS); do c=$${e%:*}; k=$${e#*:}; \
	  case $$k in \
	    none) echo "NOT JUDGED $$c: a capacitor array, no MOS gate, rppd body or npn13G2 emitter"; continue ;; \
	    mag) g=build/guards/$$c.gds ;; \
	    *) g=build/cells/$$c.gds ;; \
	  esac; \
	  out=$$($(PYTHON_EXE) checks/guard_rings.py $$g --vss '*' --supply '*'); rc=$$?; \
	  echo "$$out" | grep -v '^guard_rings:'; [ $$rc -eq 0 ] || fail=1; \
	done; \
	$(PYTHON_EXE) checks/guard_rings.py build/blocks/bfsk_upconv.gds || fail=1; \
	exit $$fail

# ---- Studies -----------------------------------------------------------------

# T1, the sensitivity of equation 3.8 over amplitude and phase error: the xschem testbench is
# netlisted in batch, and sweep.sp runs in the netlist's folder. The short form holds the
# closed-form points and the 3 deg image ratio (make test); make datasheet runs the full sweep.
STUDY := studies/sensitivity

build/studies/sensitivity/sensitivity.spice: $(STUDY)/sensitivity.sch
	@mkdir -p build/studies/sensitivity build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  -o $(CURDIR)/build/studies/sensitivity $(STUDY)/sensitivity.sch > build/studies/sensitivity/xschem.log 2>&1
	@grep -q '^Bout ' $@ || { echo "xschem wrote no Bout into $@"; exit 1; }

study-short: build/studies/sensitivity/sensitivity.spice
	@cd build/studies/sensitivity && rm -f points.txt && ngspice -b $(CURDIR)/$(STUDY)/sweep.sp > short.log 2>&1 || \
	  { echo "study-short: ngspice failed (build/studies/sensitivity/short.log)"; exit 1; }
	python3 $(STUDY)/compare.py build/studies/sensitivity/points.txt

# The full sweep, its comparison and the plots in doc/img. The block's corners are placed on
# the image-ratio curve from the last signoff run's values.csv (make test).
PPF_VALUES := build/signoff/bfsk_upconv/spec/values.csv
SB_VALUES  := $(PPF_VALUES)
study-full: build/studies/sensitivity/sensitivity.spice
	@rm -rf build/studies/sensitivity-full && mkdir -p build/studies/sensitivity-full build/datasheet
	cp build/studies/sensitivity/sensitivity.spice build/studies/sensitivity-full/
	@cd build/studies/sensitivity-full && ngspice -b -D full $(CURDIR)/$(STUDY)/sweep.sp > full.log 2>&1 || \
	  { echo "study-full: ngspice failed (build/studies/sensitivity-full/full.log)"; exit 1; }
	python3 $(STUDY)/compare.py build/studies/sensitivity-full/points.txt > build/datasheet/sensitivity_compare.txt || \
	  { tail -n 5 build/datasheet/sensitivity_compare.txt; exit 1; }
	set -o pipefail; python3 $(STUDY)/plot.py build/studies/sensitivity-full doc/img \
	  $(if $(wildcard $(PPF_VALUES)),--ppf $(PPF_VALUES)) $(if $(wildcard $(SB_VALUES)),--sideband $(SB_VALUES)) \
	  | tee build/datasheet/sensitivity_block.md

# T2, the 100-run mismatch view: the testbench holds the extracted ppf and modulator and a
# one-stage variant (ppf_r1 with ppf1_c) at the schematic level, each on the mixers' load model.
# Its check reads row ppf_phase_mc from the values of make test's signoff run.
MISMATCH   := studies/mismatch
MC_CORNERS := tt slow_hot slow_cold
MC_RUNS    := build/signoff/mismatch.sim.mismatch/spec/mismatch
MC_OUT     := build/studies/mismatch

$(MC_OUT)/mismatch.spice: $(MISMATCH)/mismatch.sch $(MISMATCH)/cells.tcl build/blocks/.stamp
	@mkdir -p $(MC_OUT) build/xschem-home/.xschem
	bin/errandtiles --file $(MISMATCH)/cells.tcl out=$(MC_OUT) > $(MC_OUT)/cells.log 2>&1 || \
	  { cat $(MC_OUT)/cells.log; exit 1; }
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/blocks:$(CURDIR)/$(MC_OUT)" \
	  -o $(CURDIR)/$(MC_OUT) $(MISMATCH)/mismatch.sch > $(MC_OUT)/xschem.log 2>&1
	@grep -q '^\.subckt ppf1_c ' $@ || { echo "xschem wrote no ppf1_c into $@"; exit 1; }

study-mismatch: $(MC_OUT)/mismatch.spice
	@rm -f $(MC_OUT)/*.csv
	set -e; for c in $(MC_CORNERS); do \
	  signoff sim signoff/mismatch.toml mismatch --corner $$c --samples 0 > $(MC_OUT)/sim_$$c.log; \
	  python3 $(MISMATCH)/view.py nominal $(MC_RUNS) $$c $(MC_OUT)/nominal_$$c.csv; \
	  signoff sim signoff/mismatch.toml mismatch --corner $$c --samples 100 >> $(MC_OUT)/sim_$$c.log; \
	  python3 $(MISMATCH)/view.py collect $(MC_RUNS) $$c 100 $(MC_OUT)/runs_$$c.csv; \
	  python3 $(MISMATCH)/view.py stats $(MC_OUT)/runs_$$c.csv > $(MC_OUT)/stats_$$c.csv; \
	done
	set -o pipefail; python3 $(MISMATCH)/view.py check $(MC_OUT)/runs_tt.csv $(PPF_VALUES) | tee $(MC_OUT)/check.txt
	python3 $(MISMATCH)/view.py plot doc/img $(foreach c,$(MC_CORNERS),$(c)=$(MC_OUT)/runs_$(c).csv) \
	  --shift $(foreach c,$(MC_CORNERS),$(c)=$(MC_OUT)/nominal_$(c).csv)

# ---- Datasheet runs ----------------------------------------------------------

# Outside CI: the calculations and the corner crossings that the datasheets quote
CROSSINGS := ss_bcs ss_bcs_cold ff_wcs ff_wcs_cold ff_low_bcs ff_low_wcs

datasheet: all study-full study-mismatch
	@mkdir -p build/datasheet
	set -o pipefail; python3 $(BLOCK)/ppf_calc.py | tee build/datasheet/ppf_calc.txt
	set -o pipefail; for b in ppf driver ppf_top; do \
	  for c in $(CROSSINGS); do \
	    signoff sim signoff/crossings.toml $$b --corner $$c --samples 0 || exit 1; \
	  done | tee build/datasheet/$${b}_crossings.txt || exit 1; \
	done

# Outside CI: the long forms of the sideband and edge benches at every point of their rows, the
# short forms at the same points, and their comparison, kept in benches/short_form_record.json
# with the digest of what the block and both forms are built from. A long sideband run of 6 us
# took 73 to 80 minutes, eleven to fourteen runs on eight cores, and a long edge run about an
# hour and a half.
JOBS      ?= 2
LONG_OUT  := build/sideband/long
SHORT_OUT := build/sideband/short
sideband: all
	@rm -rf build/sideband && mkdir -p build/sideband
	signoff sim signoff/bfsk_upconv.toml sideband edge -D form=long --samples 0 -j $(JOBS) \
	  --out $(LONG_OUT) > build/sideband/long.log 2>&1 || { tail -n 20 build/sideband/long.log; exit 1; }
	signoff sim signoff/bfsk_upconv.toml sideband edge -D form=short --samples 0 -j $(JOBS) \
	  --out $(SHORT_OUT) > build/sideband/short.log 2>&1 || { tail -n 20 build/sideband/short.log; exit 1; }
	set -o pipefail; python3 benches/post/compare_forms.py record $(LONG_OUT) $(SHORT_OUT) \
	  benches/short_form_record.json --runs "make sideband on commit $$(git rev-parse --short HEAD)" \
	  | tee build/sideband/compare.md

# ---- Bench -------------------------------------------------------------------

# The cold run starts from an empty core cache, so KLayout draws each rppd core with the kit's
# PCell first. The warm run reuses those cores and times the Magic drawing alone.
bench:
	rm -rf build/bench && mkdir -p build/bench
	ERRANDTILES_CACHE=build/bench/cores bin/errandtiles --file cells/gallery.tcl --stats out=build/bench/cold
	ERRANDTILES_CACHE=build/bench/cores bin/errandtiles --file cells/gallery.tcl --stats out=build/bench/warm

# ---- Clean -------------------------------------------------------------------

clean:
	rm -rf build
