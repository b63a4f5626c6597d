MODEL_BUILD := build/model
MODEL_DIR := $(abspath $(MODEL_BUILD))
VLNGGEN := $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/vlnggen)
OPENVAF ?= openvaf
MODULATOR_RTL := rtl/mash111.sv rtl/synchroniser.sv

.PHONY: model clean-model

model: $(MODEL_BUILD)/mash111_top.so $(MODEL_BUILD)/divider_top.so $(MODEL_BUILD)/divider_quarter_top.so \
  $(MODEL_BUILD)/divider_quarter_ext_top.so $(MODEL_BUILD)/vco.osdi $(MODEL_BUILD)/cosim.inc

# vlnggen names the library after its first .v argument and builds in the current folder
$(MODEL_BUILD)/mash111_top.so: model/mash111_top.v $(MODULATOR_RTL)
	mkdir -p $(MODEL_BUILD)
	cd $(MODEL_BUILD) && rm -rf mash111_top_obj_dir && ngspice -b -- $(VLNGGEN) \
	  $(abspath model/mash111_top.v) $(abspath $(MODULATOR_RTL)) --top-module mash111_top > mash111_top.log 2>&1
	test -f $@

$(MODEL_BUILD)/divider_top.so: model/divider_top.v $(MODULATOR_RTL)
	mkdir -p $(MODEL_BUILD)
	cd $(MODEL_BUILD) && rm -rf divider_top_obj_dir && ngspice -b -- $(VLNGGEN) \
	  $(abspath model/divider_top.v) $(abspath $(MODULATOR_RTL)) --top-module divider_top > divider_top.log 2>&1
	test -f $@

$(MODEL_BUILD)/divider_quarter_top.so: model/divider_quarter_top.v model/quarter_counter.v $(MODULATOR_RTL)
	mkdir -p $(MODEL_BUILD)
	cd $(MODEL_BUILD) && rm -rf divider_quarter_top_obj_dir && ngspice -b -- $(VLNGGEN) \
	  $(abspath model/divider_quarter_top.v) $(abspath model/quarter_counter.v) $(abspath $(MODULATOR_RTL)) --top-module divider_quarter_top \
	  > divider_quarter_top.log 2>&1
	test -f $@

$(MODEL_BUILD)/divider_quarter_ext_top.so: model/divider_quarter_ext_top.v model/quarter_counter.v $(MODULATOR_RTL)
	mkdir -p $(MODEL_BUILD)
	cd $(MODEL_BUILD) && rm -rf divider_quarter_ext_top_obj_dir && ngspice -b -- $(VLNGGEN) \
	  $(abspath model/divider_quarter_ext_top.v) $(abspath model/quarter_counter.v) $(abspath $(MODULATOR_RTL)) --top-module divider_quarter_ext_top \
	  > divider_quarter_ext_top.log 2>&1
	test -f $@

$(MODEL_BUILD)/vco.osdi: model/vco.va
	mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@

# d_cosim resolves a relative library path against ngspice's own folder, so the paths are absolute
$(MODEL_BUILD)/cosim.inc: model/model.mk
	mkdir -p $(MODEL_BUILD)
	printf '%s\n' \
	  '.model mash111_lib d_cosim(simulation="$(MODEL_DIR)/mash111_top.so" delay=1p)' \
	  '.model divider_lib d_cosim(simulation="$(MODEL_DIR)/divider_top.so" delay=1p)' \
	  '.model divider_quarter_lib d_cosim(simulation="$(MODEL_DIR)/divider_quarter_top.so" delay=1p)' \
	  '.model divider_quarter_ext_lib d_cosim(simulation="$(MODEL_DIR)/divider_quarter_ext_top.so" delay=1p)' > $@

clean-model:
	rm -rf $(MODEL_BUILD)/mash111_top.so $(MODEL_BUILD)/mash111_top_obj_dir $(MODEL_BUILD)/mash111_top.log \
	  $(MODEL_BUILD)/divider_top.so $(MODEL_BUILD)/divider_top_obj_dir $(MODEL_BUILD)/divider_top.log \
	  $(MODEL_BUILD)/divider_quarter_top.so $(MODEL_BUILD)/divider_quarter_top_obj_dir \
	  $(MODEL_BUILD)/divider_quarter_top.log \
	  $(MODEL_BUILD)/divider_quarter_ext_top.so $(MODEL_BUILD)/divider_quarter_ext_top_obj_dir \
	  $(MODEL_BUILD)/divider_quarter_ext_top.log \
	  $(MODEL_BUILD)/vco.osdi $(MODEL_BUILD)/cosim.inc

# logic loop: the logic and the oscillator model's counter share one library, because ngspice
# crashed with two Verilator libraries in one run
CTRL_RTL = $(wildcard rtl/*.sv)

model: $(MODEL_BUILD)/ctrl_loop_top.so $(MODEL_BUILD)/vco_bands.osdi $(MODEL_BUILD)/ctrl_loop.inc

$(MODEL_BUILD)/ctrl_loop_top.so: model/ctrl_loop_top.v model/phase_counter.v $(CTRL_RTL)
	mkdir -p $(MODEL_BUILD)
	cd $(MODEL_BUILD) && rm -rf ctrl_loop_top_obj_dir && ngspice -b -- $(VLNGGEN) \
	  $(abspath model/ctrl_loop_top.v) $(abspath model/phase_counter.v) $(abspath $(CTRL_RTL)) \
	  --top-module ctrl_loop_top > ctrl_loop_top.log 2>&1
	test -f $@

$(MODEL_BUILD)/vco_bands.osdi: model/vco_bands.va
	mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@

$(MODEL_BUILD)/ctrl_loop.inc: model/model.mk
	mkdir -p $(MODEL_BUILD)
	printf '%s\n' '.model ctrl_loop_lib d_cosim(simulation="$(MODEL_DIR)/ctrl_loop_top.so" delay=1p)' > $@

clean-model: clean-logic-loop

.PHONY: clean-logic-loop
clean-logic-loop:
	rm -rf $(MODEL_BUILD)/ctrl_loop_top.so $(MODEL_BUILD)/ctrl_loop_top_obj_dir \
	  $(MODEL_BUILD)/ctrl_loop_top.log $(MODEL_BUILD)/vco_bands.osdi $(MODEL_BUILD)/ctrl_loop.inc
