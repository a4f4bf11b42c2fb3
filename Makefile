# ==================================================================================================
# Makefile -- build, simulation and test targets of tiq5
# ==================================================================================================
#   make sim    the main job: the whole converter at typical, trimmed; transitions, offset, DNL,
#               and a PNG of the transfer (docs/transfer_tt.png)
#   make test   the tests: pytest, the sign-off runs (the drawn array, the converter), the pending list
#   make array-mc  mismatch of the TIQ array alone (200 samples, ss, -40 C): sigma(T_k) per code
#   make flow   the logic through the kit's OpenROAD flow (ihp-sg13g2) to a routed layout in
#               build/orfs; slack at slow and fast, router's violations, cells (build/orfs/figures.txt)
#   make logic  the logic's RTL for d_cosim, and the routed logic as transistors for the power
#               benches (runs the flow first when a source changed: about 70 s)
#   make model  the real-number model of the analog core with the logic's RTL (Icarus), for bench
#               `model` (build/model/tiq5_model_tb.vvp)
#   make layout the TIQ array's GDS (build/tiq_array.gds) and its extraction with fingers as devices
#               (build/tiq_array.extracted.spice); layout-png redraws docs/tiq_array_layout.png
PYTHON  ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
KIT      = $(PDK_ROOT)/ihp-sg13g2
STDV     = $(KIT)/libs.ref/sg13g2_stdcell/verilog
LIB      = $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
B        = build/logic
ORFS     = build/orfs
ROUTED   = $(ORFS)/results/ihp-sg13g2/tiq5_logic/base/6_final.v
RTL      = rtl/tiq5_encoder.sv rtl/tiq5_gray2bin.sv rtl/tiq5_logic.sv

.PHONY: all deps logic model flow layout layout-png sim test pytest logic-bench signoff pending clean array-mc
all: logic model

logic: $(B)/tiq5_logic_cosim.vvp $(B)/tiq5_logic.spice

# The logic's RTL for d_cosim (Icarus), with the kit's cell models for the clock gate.
$(B)/tiq5_logic_cosim.vvp: rtl/tiq5_logic_cosim.sv $(RTL)
	mkdir -p $(B)
	iverilog -g2012 -o $@ -s tiq5_logic_cosim rtl/tiq5_logic_cosim.sv $(RTL) \
	  $(STDV)/sg13g2_stdcell.v $(STDV)/sg13g2_udp.v 2>&1 | { grep -v '^.*sorry:' || true; }
	test -s $@

# The real-number model of the analog core and its testbench, with the logic's RTL and the kit's
# cell models (bench `model` runs it).
model: build/model/tiq5_model_tb.vvp
build/model/tiq5_model_tb.vvp: tb/tiq5_model_tb.sv rtl/tiq5_model.sv $(RTL)
	mkdir -p build/model
	iverilog -g2012 -o $@ -s tiq5_model_tb tb/tiq5_model_tb.sv rtl/tiq5_model.sv $(RTL) \
	  $(STDV)/sg13g2_stdcell.v $(STDV)/sg13g2_udp.v 2>&1 | { grep -v '^.*sorry:' || true; }
	test -s $@

# The routed logic as the kit's standard-cell transistors, for the power benches (generated,
# never committed): the flow's netlist through a Yosys JSON, its cells checked against the flow's
# count (fillers are not in the netlist), each net with its extracted wire capacitance.
$(B)/tiq5_logic.spice: $(ROUTED) flow/netlist_spice.py
	mkdir -p $(B)
	yosys -q -p "read_liberty -lib $(LIB); read_verilog $(ROUTED); hierarchy -check -top tiq5_logic; \
	  write_json $(B)/tiq5_logic.json" > $(B)/routed.log 2>&1 || { tail -20 $(B)/routed.log; exit 1; }
	$(PYTHON) flow/netlist_spice.py $(B)/tiq5_logic.json $@ $(ORFS)/figures.txt $(ROUTED:.v=.spef)

# The logic placed and routed by the kit's OpenROAD flow (generated, never committed); `flow`
# always reruns it, the netlist's rule only when a source changed.
$(ROUTED): $(RTL) flow/orfs.sh $(wildcard flow/orfs/*)
	sh flow/orfs.sh $(ORFS)

flow:
	sh flow/orfs.sh $(ORFS)

# The TIQ array drawn by klayout.db with the kit's PCells (generated, never committed).
layout: build/tiq_array.gds build/tiq_array.extracted.spice
build/tiq_array.gds: layout/tiq_array.py cells/tiq_array.spice
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(PYTHON_EXE) layout/tiq_array.py $@

# Magic's extraction (one transistor a gate), each unit's fingers merged into one device for the
# converter's benches (the extracted key in signoff/tiq5.toml).
build/tiq_array.extracted.spice: build/tiq_array.gds layout/tiq_array_fingers.py
	signoff extract signoff/tiq_array.toml tiq_array
	$(PYTHON) layout/tiq_array_fingers.py build/extracted/tiq_array.spice $@

layout-png: build/tiq_array.gds
	$(PYTHON_EXE) layout/tiq_array_png.py $< docs/tiq_array_layout.png

# Python packages the project imports (pytest for the tests, matplotlib for the plots).
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

sim: deps logic layout
	$(PYTHON) benches/make_sim.py

# Mismatch of the array alone: 200 fixed-seed samples at ss, -40 C; sigma(T_k) per code.
array-mc:
	$(PYTHON) benches/array_mc.py

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider

logic-bench: logic
	signoff sim signoff/tiq5.toml logic

signoff: logic model layout
	signoff run signoff/tiq_array.toml
	signoff run signoff/tiq5.toml

pending:
	@echo "--- signoff/pending: figures not yet met, parts not built yet ---"
	@cat signoff/pending

test: deps logic model layout
	$(PYTHON) -m pytest -q -p no:cacheprovider
	@# the drawn array's sign-off runs beside the converter's (it uses one core); its report follows
	mkdir -p build; signoff run signoff/tiq_array.toml > build/tiq_array.signoff.log 2>&1 & arr=$$!; \
	rc=0; signoff run signoff/tiq5.toml || rc=1; wait $$arr || rc=1; \
	echo "--- signoff run signoff/tiq_array.toml ---"; cat build/tiq_array.signoff.log; \
	echo "--- signoff/pending: figures not yet met, parts not built yet ---"; cat signoff/pending; \
	exit $$rc

clean:
	rm -rf build
