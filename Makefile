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

netlists: circuits/cdac.spice

circuits/cdac.spice: scripts/cdac_netlist.py
	python3 scripts/cdac_netlist.py $@

# ----------------------------------------------------------------------------
# Comparator layout
# ----------------------------------------------------------------------------

# PYTHON_EXE names a Python with the klayout module, as set on the design machine
PYTHON_EXE ?= $(error PYTHON_EXE is not set: it must name a Python that has the klayout module)
COMPARATOR := signoff/comparator.toml
LAYOUT_GDS := $(BUILD)/layout/comparator.gds

.PHONY: layout drc lvs pex picture

all: layout

layout:
	$(PYTHON_EXE) layout/comparator.py $(LAYOUT_GDS)

drc: layout
	signoff run $(COMPARATOR) --only drc

lvs: layout
	signoff run $(COMPARATOR) --only lvs

pex: layout
	signoff extract $(COMPARATOR) comparator

picture: layout
	$(PYTHON_EXE) scripts/layout_picture.py $(LAYOUT_GDS) doc/comparator_layout.png --width 360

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

convert: $(COSIM)
	$(call check_corner)
	$(call check_number,VDD,$(VDD))
	$(call check_number,TEMP,$(TEMP))
	$(call check_number,VIN,$(VIN))
	@python3 -c 'import sys; v, d = map(float, sys.argv[1:]); sys.exit(0 if 0 <= v <= d else 1)' '$(VIN)' '$(VDD)' \
		|| { echo "make: VIN must lie from 0 V to VDD ($(VDD) V), not $(VIN)"; exit 2; }
	signoff sim $(CONFIG) convert --corner $(CORNER_NAME) --at vdd=$(VDD) --at temp=$(TEMP) \
		--at vin_frac=$$(python3 -c 'import sys; print(float(sys.argv[1]) / float(sys.argv[2]))' '$(VIN)' '$(VDD)')

ramp: $(COSIM)
	$(call check_corner)
	signoff sim $(CONFIG) ramp --corner $(CORNER_NAME)

testmode: $(COSIM)
	@python3 -c 'import sys; v = int(sys.argv[1], 0); sys.exit(0 if 0 <= v < 1024 else 1)' '$(TCODE)' 2>/dev/null \
		|| { echo "make: TCODE must be a 10-bit value, not '$(TCODE)'"; exit 2; }
	signoff sim $(CONFIG) testmode --corner tt --samples 2 --at tcode=$$(python3 -c 'import sys; print(int(sys.argv[1], 0))' '$(TCODE)')

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: all unit signoff

signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
