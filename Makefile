# ----------------------------------------------------------------------
# Makefile   Build, test and sign-off targets of ophlay
# ----------------------------------------------------------------------

BLOCK   ?= pixel_slice
CORNERS ?= tt,ss,ff
N       ?= 200
JOBS    ?= 2
PYTHON  ?= python3
BUILD   := build
LOG     := $(BUILD)/log

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2)
endif

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
export OPHLAY_BUILD := $(BUILD)

# The machine's PDK names another kit, and the kit's .spiceinit reads it.
export PDK := ihp-sg13g2

# capacitor bank whose extracted value is held against the hand value
CAP_CELL := capbank_w5_l5_n8_centroid_edge

.PHONY: slice netlists slice-picture transfer-plot layout-check klayout-lvs capacitance rout-check pm-check static-check offset-check fol-pm-check track-check fol-drive sizing test test-lane-units test-lane-cells test-tcl test-py signoff pending cace mc mc-doc clean flow-timing flow-area

# ---- layouts and netlists ----------------------------------------------

slice:
	@rm -rf $(BUILD)/mag $(BUILD)/gds $(BUILD)/spice $(BUILD)/manifest
	@mkdir -p $(LOG)
	@$(MAGIC) scripts/build.tcl < /dev/null > $(LOG)/slice.log 2>&1; \
	status=$$?; grep '^ophlay build:' $(LOG)/slice.log; \
	grep -q '^ophlay build: .* scripts, 0 failed' $(LOG)/slice.log || status=1; \
	if [ $$status -ne 0 ]; then echo "make slice: failed, see $(LOG)/slice.log"; fi; \
	exit $$status
	@$(MAKE) --no-print-directory netlists

netlists:
	@rm -rf $(BUILD)/xschem $(BUILD)/benches $(BUILD)/xschem_home
	@mkdir -p $(LOG)
	@tclsh scripts/netlist.tcl -build $(BUILD) > $(LOG)/netlists.log 2>&1; \
	status=$$?; grep -e 'FAIL' -e 'schematics,' $(LOG)/netlists.log; \
	if [ $$status -ne 0 ]; then echo "make netlists: failed, see $(LOG)/netlists.log"; fi; \
	exit $$status

# The layout picture of the slice datasheet, committed as doc/pixel_slice.png.
slice-picture:
	@$(PYTHON) scripts/slice_picture.py $(BUILD)/gds/pixel_slice.gds doc/pixel_slice.png --width 500

# The transfer plot of the slice datasheet, committed as doc/transfer.png,
# from the transfer runs of the last signoff run.
TRANSFER_RUNS := $(BUILD)/signoff/$(BLOCK)/spec/transfer
transfer-plot:
	@$(PYTHON) scripts/transfer_plot.py tt=$(TRANSFER_RUNS)/tt ss=$(TRANSFER_RUNS)/ss \
	ff=$(TRANSFER_RUNS)/ff doc/transfer.png

# Without manifests the check would have nothing to read, so it stops
# with a pointer to the build instead of passing.
layout-check:
	@$(if $(wildcard $(BUILD)/manifest/*.json), \
	$(PYTHON) scripts/layout_check.py $(wildcard $(BUILD)/manifest/*.json), \
	echo "make layout-check: no manifests found under $(BUILD)/manifest; make slice builds them"; exit 1)

klayout-lvs:
	@$(PYTHON) scripts/klayout_lvs.py signoff/$(BLOCK).toml --build $(BUILD) --run $(BUILD)/klayout_lvs \
	--jobs '$(JOBS)'

capacitance:
	@mkdir -p $(LOG)
	@signoff extract signoff/$(BLOCK).toml $(CAP_CELL) > $(LOG)/extract.log 2>&1 || \
	{ echo "make capacitance: signoff extract failed, see $(LOG)/extract.log"; exit 1; }
	@tclsh scripts/capacitance.tcl $(BUILD)/manifest/$(CAP_CELL).json \
	$(BUILD)/extracted/$(CAP_CELL).spice $(BUILD)/capacitance

# ---- sizing study ------------------------------------------------------

sizing:
	@mkdir -p $(LOG)
	@tclsh scripts/sizing.tcl > $(LOG)/sizing.log 2>&1; \
	status=$$?; cat $(LOG)/sizing.log; exit $$status

# ---- second opinions of bench figures -----------------------------------

rout-check:
	@$(PYTHON) scripts/rout_check.py $(BUILD)/benches/dis_dc.spice --run $(BUILD)/rout_check

pm-check:
	@$(PYTHON) scripts/pm_check.py $(BUILD)/benches/bdi_loop.spice --run $(BUILD)/pm_check

static-check:
	@$(PYTHON) scripts/static_check.py $(BUILD)/benches/bdi_dc.spice --run $(BUILD)/static_check

track-check:
	@$(PYTHON) scripts/track_check.py $(BUILD)/benches/follower_dc.spice --run $(BUILD)/track_check

fol-drive:
	@$(PYTHON) scripts/fol_drive.py $(BUILD)/benches/follower_dc.spice --run $(BUILD)/fol_drive

fol-pm-check:
	@$(PYTHON) scripts/fol_pm_check.py $(BUILD)/benches/follower_ac.spice --run $(BUILD)/fol_pm_check

offset-check:
	@$(PYTHON) scripts/offset_check.py signoff/$(BLOCK).toml --deck $(BUILD)/benches/offset.spice --run $(BUILD)/offset_check

# ---- tests -------------------------------------------------------------

test-tcl:
	@mkdir -p $(LOG)
	@$(MAGIC) tests/all.tcl < /dev/null > $(LOG)/test-tcl.log 2>&1; \
	status=$$?; sed -n '/^==== /p;/^---- /p;/^tcl tests:/p' $(LOG)/test-tcl.log; \
	grep -q '^tcl tests: .* 0 failed' $(LOG)/test-tcl.log || status=1; \
	exit $$status

test-py:
	@mkdir -p $(LOG)
	@$(PYTHON) -m pytest -q -p no:cacheprovider tests > $(LOG)/test-py.log 2>&1; \
	status=$$?; tail -n 30 $(LOG)/test-py.log; exit $$status

signoff:
	JOBS='$(JOBS)' signoff run signoff/$(BLOCK).toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# Each step prints its wall time. On two cores the unit tests and the cell
# checks run side by side in two lanes. Every step that calls signoff
# extract stays in the first lane, because two extractions of one cell at
# once refuse each other.
step = start=$$(date +%s); $(MAKE) --no-print-directory $(1) || status=1; \
	echo "make test: $(1) took $$(( $$(date +%s) - start )) s";

test-lane-units:
	@status=0; \
	$(call step,test-py) \
	$(call step,capacitance) \
	$(call step,offset-check) \
	exit $$status

test-lane-cells:
	@status=0; \
	$(call step,test-tcl) \
	$(call step,layout-check) \
	$(call step,klayout-lvs) \
	$(call step,rout-check) \
	$(call step,pm-check) \
	$(call step,static-check) \
	$(call step,fol-pm-check) \
	$(call step,track-check) \
	exit $$status

test:
	@status=0; \
	$(call step,slice) \
	$(call step,sizing) \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -j'$(JOBS)' --output-sync=target test-lane-units test-lane-cells \
	|| status=1; \
	echo "make test: both lanes took $$(( $$(date +%s) - start )) s"; \
	$(call step,signoff) \
	$(MAKE) --no-print-directory pending; \
	tclsh scripts/tally.tcl $(LOG)/test-tcl.log $(LOG)/test-py.log || status=1; \
	exit $$status

# ---- not built yet -----------------------------------------------------

cace:
	@echo "make cace BLOCK=$(BLOCK) CORNERS=$(CORNERS): not built yet (CACE is not installed and no CACE datasheets exist)"; exit 1

# ---- characterisation --------------------------------------------------

mc:
	@$(PYTHON) scripts/mc.py signoff/$(BLOCK).toml --samples '$(N)' --deck $(BUILD)/benches/offset.spice \
	--build $(BUILD) --run $(BUILD)/mc --jobs '$(JOBS)'

# The committed report changes only here, and only after a run that passed.
mc-doc: mc
	@cp $(BUILD)/mc/mc_$(BLOCK).rst $(BUILD)/mc/mc_$(BLOCK).png doc/
	@echo "make mc-doc: doc/mc_$(BLOCK).rst and doc/mc_$(BLOCK).png now hold the $(N)-sample run"

clean:
	rm -rf $(BUILD)

# ---- flow figures ------------------------------------------------------

flow-timing:
	@mkdir -p $(LOG)
	@$(MAGIC) scripts/flow_timing.tcl < /dev/null > $(LOG)/flow-timing.log 2>&1; \
	status=$$?; grep '^flow timing:' $(LOG)/flow-timing.log; \
	grep -q '^flow timing: ratio' $(LOG)/flow-timing.log || status=1; exit $$status

flow-area:
	@$(PYTHON) scripts/flow_area.py --build $(BUILD)/flow_area
