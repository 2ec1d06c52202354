ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds sky130A)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3
BUILD ?= build
BLOCKS_DIR ?= blocks
LIBRARY := acatap.tcl $(wildcard lib/*.tcl lib/leaf/*.tcl)
BLOCKS := rstring256 dacrow dac8
CONFIGS := rstring256 dacrow dac8 rom16x8

.PHONY: all $(BLOCKS) signoff test recipe study study-settle study-ci edges dc mc dc-probe ladder \
	settle-decks settle settle-short check-guardring crossings mc-taps dc-short check-dc-report \
	check-dc-bound clean

all: $(BLOCKS)

$(BLOCKS): %: $(BUILD)/gds/%.gds

# Magic's log is kept in build/log; its tail is shown when a recipe fails
$(BUILD)/gds/%.gds: $(BLOCKS_DIR)/%.tcl $(LIBRARY)
	@mkdir -p $(BUILD)/log
	ACA_BUILD=$(BUILD) $(MAGIC) acatap.tcl $< </dev/null >$(BUILD)/log/$*.log 2>&1 \
		|| { tail -n 30 $(BUILD)/log/$*.log; exit 1; }
	@test -s $@

# any one recipe in batch: make recipe RECIPE=path/to/script.tcl
recipe:
	@test -n "$(RECIPE)" || { echo "make recipe needs RECIPE=script.tcl"; exit 1; }
	ACA_BUILD=$(BUILD) $(MAGIC) acatap.tcl $(RECIPE) </dev/null

signoff: all
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q -rx tests

# the p-tap ring around each block's string, judged on the built layout (checks/guardring.tcl)
GUARDRING_BLOCKS := rstring256 dac8
check-guardring: $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(GUARDRING_BLOCKS)))
	@mkdir -p $(BUILD)/log
	@for block in $(GUARDRING_BLOCKS); do \
		ACA_BUILD=$(BUILD) ACA_BLOCK=$$block $(MAGIC) acatap.tcl checks/run_guardring.tcl </dev/null \
			>$(BUILD)/log/guardring_$$block.log 2>&1 \
			|| { grep -m 1 'acatap: error' $(BUILD)/log/guardring_$$block.log \
				|| tail -n 20 $(BUILD)/log/guardring_$$block.log; exit 1; }; \
		grep '^guardring:' $(BUILD)/log/guardring_$$block.log; \
	done

# decoder study: the schematic model at every corner and crossing, one thread a run
STUDY ?= $(BUILD)/study
STUDY_CAPS ?= $(BUILD)/extracted/dac8_study_caps.txt
export STUDY_TRANSITIONS STUDY_DC_CODES STUDY_CAPS STUDY_DESIGN
STUDY_DECKS ?= settle_*.sp dc_*.sp leak_*.sp powerup_*.sp floor_*.sp halfunit_*.sp
STUDY_CORNER ?= ss_lv
JOBS ?= $(shell nproc)
study: $(STUDY_CAPS)
	rm -rf $(STUDY)
	tclsh benches/study/gen_study.tcl $(STUDY) $(STUDY_SIZES)
	cd $(STUDY) && ls $(STUDY_DECKS) | \
		xargs -P $(JOBS) -I{} sh -c 'OMP_NUM_THREADS=1 ngspice -b {} > $$(basename {} .sp).log 2>&1'
	$(PYTHON) -m measure.study $(STUDY) $(STUDY_REPORT) > $(STUDY)/report.csv
	cat $(STUDY)/report.csv

# the study's wiring, from dac8's C extraction
$(BUILD)/extracted/dac8_study_caps.txt: $(BUILD)/gds/dac8.gds
	signoff extract signoff/dac8.toml dac8
	$(PYTHON) -m measure.extracted_caps $(BUILD)/extracted/dac8.spice > $@.part
	mv $@.part $@

# one sizing at one corner, e.g. make study-settle STUDY_SIZES="array_wn=2 array_wp=4" STUDY_TRANSITIONS="0 128"
study-settle:
	$(MAKE) study STUDY=$(BUILD)/study_$(STUDY_CORNER) STUDY_DECKS=settle_$(STUDY_CORNER).sp \
		STUDY_REPORT="--settle $(STUDY_CORNER)"

# the reduced study that CI runs: leakage at ff_lv and the step 0 to 128 at ss_lv, on the
# first study's model (estimated wiring, one device a switch), whose figures it guards
study-ci:
	$(MAKE) study STUDY=$(BUILD)/study_ci STUDY_TRANSITIONS="0 128" STUDY_DECKS="dc_ff_lv.sp settle_ss_lv.sp" \
		STUDY_CAPS= STUDY_SIZES=fingers=1 \
		STUDY_REPORT=--ci

# dac8's predecoder lines into their measured loads at the five locked corners; the corner
# library is the decoder study's
EDGES ?= $(BUILD)/edges
EDGE_CORNERS := tt:1.80:27 ss_lv:1.62:-40 ss_hv:1.98:85 ff_lv:1.62:85 ff_hv:1.98:-40
edges: $(BUILD)/gds/dac8.gds
	rm -rf $(EDGES)
	STUDY_CAPS= tclsh benches/study/gen_study.tcl $(EDGES)/study > /dev/null
	cp $(EDGES)/study/corners.lib $(BUILD)/netlist/dac8_decoder_pre.spice $(EDGES)/
	cd $(EDGES) && for corner in $(EDGE_CORNERS); do \
		set -- $$(echo $$corner | tr : ' '); \
		printf '* dac8 predecoder edges at %s\n.lib corners.lib %s\n.param vsup=%s\n.temp %s\n' $$1 $$1 $$2 $$3 \
			> edges_$$1.sp; \
		tail -n +2 $(CURDIR)/benches/edges/predecoder_edges.sp >> edges_$$1.sp; \
	done; \
	ls edges_*.sp | xargs -P $(JOBS) -I{} sh -c 'OMP_NUM_THREADS=1 ngspice -b {} > $$(basename {} .sp).log 2>&1'
	$(PYTHON) -m measure.edges $(EDGES)

# dac8's dc bench in full, every code, outside CI, on signoff/dac8_dc.toml, with its report
# benches/dc/full_report.csv (doc/dac8_dc.rst). Each run on the extracted dac8 holds about
# 4 GB, so DC_JOBS stays under what the memory allows. dc-short writes CI's short deck and
# its code list from that report.
DC_JOBS ?= 4
DC ?= $(BUILD)/dc
LOCKED_CORNERS := tt ss_lv ss_hv ff_lv ff_hv
dc: $(BUILD)/gds/dac8.gds
	rm -rf $(DC)
	OMP_NUM_THREADS=1 signoff sim signoff/dac8_dc.toml dc --samples 0 -j $(DC_JOBS) --out $(DC)
	$(PYTHON) -m measure.dac8_dc --report $(DC) $(LOCKED_CORNERS) > $(DC)/report.csv
	{ echo "# Generated by make dc (measure.dac8_dc --report) on $$(git rev-parse --short HEAD); do not edit"; \
		cat $(DC)/report.csv; } > benches/dc/full_report.csv
	cat benches/dc/full_report.csv

dc-short:
	tclsh benches/dc/gen_short.tcl benches/dc/full_report.csv benches/dac8_dc_short.sp benches/dac8_dc_short.codes

# the full-form report against the netlist just extracted and the short form's code list
check-dc-report: $(BUILD)/gds/dac8.gds
	signoff extract signoff/dac8.toml dac8
	$(PYTHON) -m measure.dc_report netlist benches/dc/full_report.csv benches/dac8_dc_short.codes \
		$(BUILD)/extracted/dac8.spice

# after signoff run signoff/dac8.toml: the short form reads no better than the full form
check-dc-bound:
	$(PYTHON) -m measure.dc_report bound benches/dc/full_report.csv $(BUILD)/signoff/dac8/spec/values.csv

# dac8's mismatch rows with more samples than CI: make mc SEEDS=400 SEED=1
SEEDS ?= 400
SEED ?= 1
MC ?= $(BUILD)/mc
mc: $(BUILD)/gds/dac8.gds
	rm -rf $(MC)
	OMP_NUM_THREADS=1 signoff sim signoff/dac8_dc.toml dc --corner tt --samples $(SEEDS) --seed $(SEED) \
		-j $(DC_JOBS) --out $(MC)
	$(PYTHON) -m measure.mc $(MC)/spec/values.csv $(SEEDS) | tee $(MC)/report.txt

# a stand-in for the same rows with 400 samples: each sample's 257 taps at one operating
# point, about 30 CPU-s a sample against 800 on the dc bench (doc/dac8_mc.rst)
MC_TAPS ?= $(BUILD)/mc_taps
mc-taps: $(BUILD)/gds/dac8.gds
	rm -rf $(MC_TAPS)
	OMP_NUM_THREADS=1 signoff sim signoff/dac8_mc.toml taps --corner tt --samples $(SEEDS) --seed $(SEED) \
		-j $(DC_JOBS) --out $(MC_TAPS)
	$(PYTHON) -m measure.mc $(MC_TAPS)/spec/values.csv $(SEEDS) taps_ | tee $(MC_TAPS)/report.txt

# dac8's dc sweep under one setting of the convergence study, on a run deck and start-up file
# that make dc left, e.g. make dc-probe PROBE="codes=16 netlist=parks options=klu,noopiter"
PROBE_CORNER ?= tt
PROBE_DIR ?= $(BUILD)/dc_probe
dc-probe:
	@test -f $(DC)/spec/dc/$(PROBE_CORNER)/run.sp || { echo "make dc-probe needs the run decks of make dc"; exit 1; }
	rm -rf $(PROBE_DIR)
	tclsh benches/dc_cost/probe.tcl $(DC)/spec/dc/$(PROBE_CORNER)/run.sp $(PROBE_DIR) $(PROBE)
	cd $(PROBE_DIR) && SPICE_USERINIT_DIR=$(CURDIR)/$(DC)/spice OMP_NUM_THREADS=1 ngspice -b probe.sp > probe.log 2>&1
	@grep -E '^(Subckt and Param expansion time|Total iterations|Total analysis time|Matrix (load|factor) time)' \
		$(PROBE_DIR)/probe.log | tail -n 5
	@printf 'codes that fell to gmin stepping: '; grep -c 'Starting dynamic gmin stepping' $(PROBE_DIR)/probe.log || true

# dac8's ladder model on the c and the rc extraction at the five corners ("dac8 dc bench and
# ladder model", section "Ladder model"); fails when their INL or DNL differ by 0.05 LSB or
# more. signoff sim extracts the rc netlist.
ladder: $(BUILD)/gds/dac8.gds
	signoff extract signoff/dac8.toml dac8
	OMP_NUM_THREADS=1 signoff sim signoff/dac8_rc.toml ladder --samples 0 --out $(BUILD)/ladder

# dac8's settle bench ("dac8 settle bench"). settle-decks picks each corner's slowest target
# by path resistance from the study's ron decks and writes the full-form decks, each locked
# corner's with the targets of all five; settle runs them, one corner a run (SETTLE_RUN
# names fewer), and writes the full-form report; settle-short writes CI's deck from that
# report. Each run on the extracted dac8 holds about 3.5 GB.
CROSSING_CORNERS := ss_1v62_85c tt_1v62_85c ff_1v98_85c ss_lv_reslow ff_lv_reshigh ss_1v98_m40c
# the decoder study's copy of blocks/dac8.tcl's switches and unit length, for the ron decks
DAC8_DESIGN := benches/study/designs/chosen.txt
DAC8_SIZES := unit_l=1.5
SETTLE_CORNERS := $(LOCKED_CORNERS) $(CROSSING_CORNERS)
SETTLE_RUN ?= $(SETTLE_CORNERS)
SETTLE ?= $(BUILD)/settle
SETTLE_JOBS ?= 4
settle-decks:
	rm -rf $(SETTLE)/ron
	STUDY_CAPS= STUDY_DESIGN=$(DAC8_DESIGN) tclsh benches/study/gen_study.tcl $(SETTLE)/ron $(DAC8_SIZES) > /dev/null
	cd $(SETTLE)/ron && ls ron_*.sp | xargs -P $(JOBS) -I{} sh -c 'OMP_NUM_THREADS=1 ngspice -b {} > $$(basename {} .sp).log 2>&1'
	$(PYTHON) -m measure.settle_targets $(SETTLE)/ron $(SETTLE_CORNERS) > $(SETTLE)/targets.csv
	{ echo "# Generated by make settle-decks (measure.settle_targets on the decoder study's ron decks); do not edit"; \
		cat $(SETTLE)/targets.csv; } > benches/settle/targets.csv
	locked=$$(awk -F, -v list=" $(LOCKED_CORNERS) " '$$1 == "slowest" && index(list, " " $$2 " ") {print $$3}' \
		$(SETTLE)/targets.csv | xargs); \
	for corner in $(SETTLE_CORNERS); do \
		target=$$(awk -F, -v c=$$corner '$$1 == "slowest" && $$2 == c {print $$3}' $(SETTLE)/targets.csv); \
		test -n "$$target" || { echo "no target for $$corner"; exit 1; }; \
		case " $(LOCKED_CORNERS) " in *" $$corner "*) target="$$locked";; esac; \
		tclsh benches/settle/gen_settle.tcl full benches/settle/full_$$corner.sp "targets=$$target" around=1 \
			step_ns=500 || exit 1; \
	done

settle: $(BUILD)/gds/dac8.gds
	rm -rf $(addprefix $(SETTLE)/runs/,$(SETTLE_RUN))
	echo $(SETTLE_RUN) | tr ' ' '\n' | xargs -P $(SETTLE_JOBS) -I{} sh -c \
		'OMP_NUM_THREADS=1 signoff sim signoff/dac8_settle.toml settle_{} --corner {} --samples 0 \
			--out $(SETTLE)/runs/{} > $(SETTLE)/sim_{}.log 2>&1; tail -n 3 $(SETTLE)/sim_{}.log'
	$(PYTHON) -m measure.dac8_settle --report $(SETTLE)/runs > $(SETTLE)/report.csv
	{ echo "# Generated by make settle (measure.dac8_settle --report) on $$(git rev-parse --short HEAD); do not edit"; \
		cat $(SETTLE)/report.csv; } > benches/settle/full_report.csv
	cat benches/settle/full_report.csv

settle-short:
	tclsh benches/settle/gen_settle.tcl short benches/dac8_settle.sp benches/settle/full_report.csv

# dac8 at the crossings of signoff/crossings.toml ("dac8 crossings"): the dc bench, the step
# 0 to 127 and the power-up bench, one run a bench and corner, the dc runs first since they
# take longest. CROSSINGS_RUN names fewer runs as bench:corner; the report needs all fifteen.
CROSSINGS ?= $(BUILD)/crossings
CROSSINGS_JOBS ?= 4
CROSSINGS_RUN ?= $(foreach bench,dc step powerup,$(addprefix $(bench):,$(CROSSING_CORNERS)))
crossings: $(BUILD)/gds/dac8.gds
	mkdir -p $(CROSSINGS)
	echo $(CROSSINGS_RUN) | tr ' ' '\n' | xargs -P $(CROSSINGS_JOBS) -I{} sh -c \
		'bench=$${1%%:*}; corner=$${1#*:}; rm -rf $(CROSSINGS)/$$bench/$$corner; \
		OMP_NUM_THREADS=1 signoff sim signoff/dac8_crossings.toml $$bench --corner $$corner --samples 0 \
			--out $(CROSSINGS)/$$bench/$$corner > $(CROSSINGS)/$$bench-$$corner.log 2>&1; \
		tail -n 2 $(CROSSINGS)/$$bench-$$corner.log' sh {}
	$(PYTHON) -m measure.crossings $(CROSSINGS) signoff/dac8.limits.toml > $(CROSSINGS)/report.csv
	{ echo "# Generated by make crossings (measure.crossings) on $$(git rev-parse --short HEAD); do not edit"; \
		cat $(CROSSINGS)/report.csv; } > benches/crossings/report.csv
	cat benches/crossings/report.csv

clean:
	rm -rf $(BUILD)
