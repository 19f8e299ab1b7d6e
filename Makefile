# ----------------------------------------------------------------------------
# Makefile    build, benches and tests of annex-dial
# ----------------------------------------------------------------------------

SHELL  := /bin/bash
CONFIG := signoff/annex_dial.toml
BUILD  := build

VIN    ?= 0.9
VDD    ?= 1.8
CORNER ?= tt
TEMP   ?= 27
TCODE  ?= 0x200

RTL    := rtl/sar_logic.sv rtl/sar_logic_cosim.sv
COSIM  := $(BUILD)/rtl/sar_logic.so

.PHONY: all cosim netlists convert ramp testmode test unit signoff clean

all: cosim netlists

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------

# vlnggen names its library after a .v source, so with SystemVerilog sources
# it writes '.so', which is renamed here. The deck lists the ports in the
# order that Verilator gives them, which the grep below holds to.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cp $(RTL) $(BUILD)/rtl/
	cd $(BUILD)/rtl && ngspice vlnggen -- --top-module sar_logic_cosim -Wall $(notdir $(RTL)) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $(BUILD)/rtl/.so || { tail -20 $(BUILD)/rtl/vlnggen.log; exit 1; }
	tr -d ' \n' < $(BUILD)/rtl/_obj_dir/outputs.h | grep -q 'VL_DATA(16,status,11,0)VL_DATA(,controls,20,0)' \
		|| { echo "cosim: Verilator changed the order of the output vectors"; cat $(BUILD)/rtl/_obj_dir/outputs.h; exit 1; }
	mv $(BUILD)/rtl/.so $@

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------

netlists: circuits/cdac.spice circuits/cdac_array.spice

circuits/cdac.spice circuits/cdac_array.spice &: scripts/cdac_netlist.py
	python3 scripts/cdac_netlist.py circuits

# ----------------------------------------------------------------------------
# Drawn cells: comparator and capacitor array
# ----------------------------------------------------------------------------

# PYTHON_EXE names a Python with the klayout module, as set on the design machine
PYTHON_EXE ?= $(error PYTHON_EXE is not set: it must name a Python that has the klayout module)
COMPARATOR := signoff/comparator.toml
LAYOUT_GDS := $(BUILD)/layout/comparator.gds
ARRAY      := signoff/cdac_array.toml
ARRAY_GDS  := $(BUILD)/layout/cdac_array.gds

.PHONY: layout drc lvs pex picture

all: layout

# The whole-circuit testbenches simulate the extracted comparator and array,
# so they need both GDS files. `make layout` always draws both cells again.
layout:
	$(PYTHON_EXE) layout/comparator.py $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/cdac_array.py $(ARRAY_GDS)

$(LAYOUT_GDS): layout/comparator.py
	$(PYTHON_EXE) layout/comparator.py $@

$(ARRAY_GDS): layout/cdac_array.py scripts/cdac_netlist.py
	$(PYTHON_EXE) layout/cdac_array.py $@

drc: layout
	signoff run $(COMPARATOR) --only drc
	signoff run $(ARRAY) --only drc

lvs: layout
	signoff run $(COMPARATOR) --only lvs
	signoff run $(ARRAY) --only lvs

pex: layout
	signoff extract $(COMPARATOR) comparator
	signoff extract $(ARRAY) cdac_array

picture: layout
	$(PYTHON_EXE) scripts/layout_picture.py $(LAYOUT_GDS) doc/comparator_layout.png --width 360
	$(PYTHON_EXE) scripts/layout_picture.py $(ARRAY_GDS) doc/cdac_array_layout.png --width 480

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

CORNER_NAME = $(or $(filter $(CORNER),tt),$(if $(filter $(CORNER),ss),ss_cold),$(if $(filter $(CORNER),ff),ff_hot))

define check_corner
	@[ -n "$(CORNER_NAME)" ] || { echo "make: CORNER must be tt, ss or ff, not '$(CORNER)'"; exit 2; }
endef

define check_number
	@python3 -c 'import sys; sys.exit(0 if sys.argv[1].replace(".", "", 1).lstrip("-").isdigit() else 1)' '$(2)' \
		|| { echo "make: $(1) must be a number, not '$(2)'"; exit 2; }
endef

convert: $(COSIM) $(LAYOUT_GDS) $(ARRAY_GDS)
	$(call check_corner)
	$(call check_number,VDD,$(VDD))
	$(call check_number,TEMP,$(TEMP))
	$(call check_number,VIN,$(VIN))
	@python3 -c 'import sys; v, d = map(float, sys.argv[1:]); sys.exit(0 if 0 <= v <= d else 1)' '$(VIN)' '$(VDD)' \
		|| { echo "make: VIN must lie from 0 V to VDD ($(VDD) V), not $(VIN)"; exit 2; }
	signoff sim $(CONFIG) convert --corner $(CORNER_NAME) --at vdd=$(VDD) --at temp=$(TEMP) \
		--at vin_frac=$$(python3 -c 'import sys; print(float(sys.argv[1]) / float(sys.argv[2]))' '$(VIN)' '$(VDD)')

# Each input is converted on transistors and on the model fitted at the same
# corner, and signoff judges both rows of every input.
ramp: $(COSIM) $(LAYOUT_GDS) $(ARRAY_GDS)
	$(call check_corner)
	signoff sim $(CONFIG) ramp --corner $(CORNER_NAME) -j 3

testmode: $(COSIM) $(LAYOUT_GDS) $(ARRAY_GDS)
	@python3 -c 'import sys; v = int(sys.argv[1], 0); sys.exit(0 if 0 <= v < 1024 else 1)' '$(TCODE)' 2>/dev/null \
		|| { echo "make: TCODE must be a 10-bit value, not '$(TCODE)'"; exit 2; }
	signoff sim $(CONFIG) testmode --corner tt --samples 2 --at tcode=$$(python3 -c 'import sys; print(int(sys.argv[1], 0))' '$(TCODE)')

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# The fit and the linearity record run through signoff, so their block
# benches see the corner and cells that CI uses. make model keeps the fitted
# parameter file as build/model/CORNER.params.
MODEL_BUILD := $(BUILD)/model
LINEARITY_SAMPLES ?= 10

.PHONY: model linearity

model: $(LAYOUT_GDS) $(ARRAY_GDS)
	$(call check_corner)
	@mkdir -p $(MODEL_BUILD)
	signoff sim $(CONFIG) model_fit --corner $(CORNER_NAME) --out $(MODEL_BUILD)/fit.$(CORNER) > $(MODEL_BUILD)/fit.$(CORNER).log 2>&1 \
		|| { cat $(MODEL_BUILD)/fit.$(CORNER).log; exit 1; }
	cp $(MODEL_BUILD)/fit.$(CORNER)/spec/model_fit/$(CORNER_NAME)/model.params $(MODEL_BUILD)/$(CORNER).params
	@cat $(MODEL_BUILD)/$(CORNER).params
	@grep 'CPU-s' $(MODEL_BUILD)/fit.$(CORNER)/spec/model_fit/$(CORNER_NAME)/command.log

# Every row of the bench (dnl, inl, enob and the stretch rows) is printed as
# signoff judges it, with the row's own supply and mismatch samples.
linearity: $(LAYOUT_GDS) $(ARRAY_GDS)
	$(call check_corner)
	@mkdir -p $(MODEL_BUILD)
	signoff sim $(CONFIG) linearity --corner $(CORNER_NAME) --samples $(LINEARITY_SAMPLES) -j 3 \
		--out $(MODEL_BUILD)/linearity.$(CORNER)

# ----------------------------------------------------------------------------
# Crossing corners
# ----------------------------------------------------------------------------

# Every block's shortest testbench at each crossing corner, one conversion at
# CONVERT_CROSSING and the tracking pause at ss_cold, all outside CI. Each run
# gets its own folder and log under build/crossings. The runs go one after
# another, and CROSSING_JOBS only spreads the mismatch samples of a run.
CROSSINGS        := crossings/crossings.toml
CROSSINGS_ARRAY  := crossings/cdac_array.toml
CROSSING_LOGS    := $(BUILD)/crossings
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := comparator_noise comparator_offset vcm_buffer_loop vcm_buffer_settle sample_switch cdac_driver device_voltage
CONVERT_CROSSING ?= ss_hot
CROSSING_JOBS    ?= 3

# Figures that each run must print
figures.comparator_noise  := noise_lsb
figures.comparator_offset := offset_mv offset_high_mv
figures.vcm_buffer_loop   := phase_margin_deg
figures.vcm_buffer_settle := vcmt_error_mv idd_ua startup_us
figures.sample_switch     := ron_ohm ron_after_pause_ohm
figures.cdac_driver       := settle_ns
figures.device_voltage    := device_v
figures.cdac_array        := dnl_lsb total_difference_ff attenuation_p attenuation_m coupling_below_bit_units
figures.convert           := code t_conv_ns cm_dev_frac
figures.tracking_pause    := tracking_short_us tracking_long_ms code_error_short_lsb code_error_discarded_lsb \
                             code_error_valid_lsb drive_pass_short_v drive_pass_discarded_v drive_pass_valid_v \
                             drive_top_short_v drive_top_discarded_v drive_top_valid_v

options.convert        := --at vin_frac=0.5
options.tracking_pause := --at vin_frac=0.50048828125

CROSSING_BLOCK_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(CROSSING_LOGS)/$(bench).$(corner).log))
CROSSING_ARRAY_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_LOGS)/cdac_array.$(corner).log)

.PHONY: crossings crossing_check crossing_blocks crossing_array crossing_convert crossing_pause crossing_force
.NOTPARALLEL: crossings crossing_blocks crossing_array crossing_convert

crossings: crossing_check crossing_blocks crossing_array crossing_convert crossing_pause

crossing_check:
	@[ -n "$(filter $(CONVERT_CROSSING),$(CROSSING_CORNERS))" ] \
		|| { echo "make: CONVERT_CROSSING must be one of $(CROSSING_CORNERS), not '$(CONVERT_CROSSING)'"; exit 2; }

crossing_blocks: netlists $(CROSSING_BLOCK_LOGS)

crossing_array: netlists $(CROSSING_ARRAY_LOGS)

crossing_convert: crossing_check $(COSIM) netlists
	@$(MAKE) --no-print-directory $(CROSSING_LOGS)/convert.$(CONVERT_CROSSING).log

crossing_pause: $(COSIM) netlists
	@$(MAKE) --no-print-directory $(CROSSING_LOGS)/tracking_pause.ss_cold.log

# The log is named BENCH.CORNER.log. signoff sim also exits non-zero on a
# missed row, which the crossings must record rather than stop at, so only a
# run that leaves out one of its figures stops the target. Its log is kept
# for reading. signoff shortens a long list of figures in the log, so a
# figure may also be found in the post script's output of the run.
crossing_bench  = $(basename $*)
crossing_corner = $(patsubst .%,%,$(suffix $*))

$(CROSSING_LOGS)/%.log: crossing_force $(LAYOUT_GDS) $(ARRAY_GDS)
	@mkdir -p $(CROSSING_LOGS)
	signoff sim $(if $(filter cdac_array,$(crossing_bench)),$(CROSSINGS_ARRAY),$(CROSSINGS)) $(crossing_bench) --corner $(crossing_corner) -j $(CROSSING_JOBS) \
		--out $(CROSSING_LOGS)/$* $(options.$(crossing_bench)) > $@ 2>&1 \
		|| echo "crossings: $(crossing_bench) at $(crossing_corner) missed a row or failed, see $@"
	@for figure in $(figures.$(crossing_bench)); do \
		grep -Eq "[ :,]$$figure=[-+]?[0-9.]" $@ \
			|| grep -rEq --include=post.log "^$$figure = [-+]?[0-9.]" $(CROSSING_LOGS)/$* \
			|| { echo "crossings: $(crossing_bench) at $(crossing_corner) printed no $$figure, see $@"; exit 1; }; \
	done
	@grep -E "^$(crossing_bench) |^row " $@

crossing_force:

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: all unit signoff

# One testbench a core. CI runs on the machine that submits, which may have
# eight cores or two.
SIGNOFF_JOBS ?= $(shell nproc)

signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run -j $(SIGNOFF_JOBS) $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Logic flow
# ----------------------------------------------------------------------------

# The run also writes the slow-corner logic delay for the d_cosim bridges.
FLOW_RUN := $(BUILD)/flow

.PHONY: flow

flow:
	flow/run.sh $(FLOW_RUN)
	python3 scripts/flow_report.py $(FLOW_RUN) --bridge benches/logic_delay.spice

# ----------------------------------------------------------------------------
# Logic testbench and reset test
# ----------------------------------------------------------------------------

.PHONY: logic

logic:
	python3 scripts/logic_bench.py --work $(BUILD)/logic

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# The plots come from the sign-off run of make signoff (or .ci/run): the
# ss_cold conversion at VDD/2 and the ss_cold linearity records of sample
# PLOT_SAMPLE, which in the final run was the worst for INL at ss_cold and
# for DNL over every corner.
PLOT_SAMPLE   ?= 6
PLOT_RUN      := $(BUILD)/signoff/annex_dial/spec
PLOT_CONVERT  := $(PLOT_RUN)/convert/ss_cold_vin_frac_0.5/conversion.dat
PLOT_RECORD   := $(PLOT_RUN)/linearity/ss_cold_sample_$(PLOT_SAMPLE)
PLOT_SPECTRUM := $(PLOT_RUN)/linearity/ss_cold_vdd_1.62_sample_$(PLOT_SAMPLE)

.PHONY: plots

plots: picture
	@for record in $(PLOT_CONVERT) $(PLOT_RECORD)/density.txt $(PLOT_SPECTRUM)/spectrum.txt; do \
		[ -f $$record ] || { echo "make: $$record is missing; run make signoff first"; exit 1; }; \
	done
	python3 scripts/plot_conversion.py $(PLOT_CONVERT) doc/conversion_ss_cold.png --vdd 1.62 \
		--title "sign-off run, convert at ss_cold, VIN = VDD/2 (schematic, extracted comparator and array)"
	python3 scripts/plot_linearity.py density $(PLOT_RECORD)/density.txt doc/dnl_inl_ss_cold.png \
		--title "sign-off run, linearity at ss_cold, sample $(PLOT_SAMPLE) (model)"
	python3 scripts/plot_linearity.py spectrum $(PLOT_SPECTRUM)/spectrum.txt doc/spectrum_ss_cold.png \
		--title "sign-off run, linearity at ss_cold, sample $(PLOT_SAMPLE), 1.62 V, 0.97 MHz, -0.5 dBFS (model)"
