# Logic views: the SPICE subcircuit of nitfir2_logic for the whole-circuit decks,
# with its sequencer compiled for d_cosim

LOGIC_DIR := build/logic
LOGIC_RTL := rtl/nitfir2_logic.sv rtl/nitfir2_drivers.sv rtl/nitfir2_sequencer.sv
LOGIC_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY = $(LOGIC_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELLS = $(LOGIC_KIT)/spice/sg13g2_stdcell.spice

.PHONY: logic

logic: $(LOGIC_DIR)/nitfir2_logic.spice $(LOGIC_DIR)/nitfir2_sequencer.vvp

$(LOGIC_DIR)/nitfir2_logic.json: $(LOGIC_RTL) rtl/logic.mk
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/yosys.log -p "read_liberty -lib $(LOGIC_LIBERTY); \
	  read_slang --blackboxed-module nitfir2_sequencer $(LOGIC_RTL) --top nitfir2_logic; \
	  hierarchy -check -top nitfir2_logic; flatten; opt_clean; check -assert; write_json $@"

# The wrapper and the bridges come from one port list, so both are written
# together, with the rest levels of the sequencer's outputs from a run of its RTL
$(LOGIC_DIR)/nitfir2_logic.spice $(LOGIC_DIR)/nitfir2_logic_lean.spice $(LOGIC_DIR)/nitfir2_sequencer_cosim.sv &: $(LOGIC_DIR)/nitfir2_logic.json rtl/nitfir2_sequencer.sv tools/logic_netlist.py
	python3 tools/logic_netlist.py --json $< --cells $(LOGIC_CELLS) \
	  --vvp $(abspath $(LOGIC_DIR)/nitfir2_sequencer.vvp) --rtl rtl/nitfir2_sequencer.sv \
	  --spice $(LOGIC_DIR)/nitfir2_logic.spice --lean $(LOGIC_DIR)/nitfir2_logic_lean.spice \
	  --wrapper $(LOGIC_DIR)/nitfir2_sequencer_cosim.sv

$(LOGIC_DIR)/nitfir2_sequencer.vvp: rtl/nitfir2_sequencer.sv $(LOGIC_DIR)/nitfir2_sequencer_cosim.sv
	iverilog -g2012 -Wall -s nitfir2_sequencer_cosim -o $@ $^

# Gate netlist of the whole logic on the kit's cells, sequencer included
$(LOGIC_DIR)/nitfir2_logic_gates.v: $(LOGIC_RTL) rtl/logic.mk
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/synth.log -p "read_liberty -lib $(LOGIC_LIBERTY); \
	  read_slang $(LOGIC_RTL) --top nitfir2_logic; hierarchy -check -top nitfir2_logic; \
	  synth -top nitfir2_logic -flatten; dfflibmap -liberty $(LOGIC_LIBERTY); \
	  abc -liberty $(LOGIC_LIBERTY) -dont_use sg13g2_dlygate4sd1_1 -dont_use sg13g2_dlygate4sd2_1 -dont_use sg13g2_dlygate4sd3_1; \
	  opt_clean; hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
	  check -assert; tee -q -o $(LOGIC_DIR)/synth_stat.txt stat -liberty $(LOGIC_LIBERTY); write_verilog -noattr -noexpr $@"

# Self-checking bench at RTL and on the gates. It prints checks, failures and
# unknown_outputs for each, and fails unless both are clean. The kit's models
# draw a warning for each edge-sensitive ifnone path, kept in the logs.
LOGIC_MODELS = $(LOGIC_KIT)/verilog/sg13g2_stdcell.v $(LOGIC_KIT)/verilog/sg13g2_udp.v

.PHONY: logic-test

$(LOGIC_DIR)/tb_rtl.vvp: rtl/tb_nitfir2_logic.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -gno-specify -s tb_nitfir2_logic -o $@ $^ $(LOGIC_MODELS) 2> $(LOGIC_DIR)/tb_rtl.log \
	  || { cat $(LOGIC_DIR)/tb_rtl.log; exit 1; }

$(LOGIC_DIR)/tb_gates.vvp: rtl/tb_nitfir2_logic.sv $(LOGIC_DIR)/nitfir2_logic_gates.v
	iverilog -g2012 -gno-specify -s tb_nitfir2_logic -o $@ $^ $(LOGIC_MODELS) 2> $(LOGIC_DIR)/tb_gates.log \
	  || { cat $(LOGIC_DIR)/tb_gates.log; exit 1; }

logic-test: $(LOGIC_DIR)/tb_rtl.vvp $(LOGIC_DIR)/tb_gates.vvp
	vvp -n $(LOGIC_DIR)/tb_rtl.vvp | tee $(LOGIC_DIR)/tb_rtl.out
	vvp -n $(LOGIC_DIR)/tb_gates.vvp | tee $(LOGIC_DIR)/tb_gates.out
	@for run in rtl gates; do \
	  grep -qx "failures = 0" $(LOGIC_DIR)/tb_$$run.out && grep -qx "unknown_outputs = 0" $(LOGIC_DIR)/tb_$$run.out \
	    || { echo "logic bench failed on $$run"; exit 1; }; done
