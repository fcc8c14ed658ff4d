# ============================================================================
# model.mk   build rules of the real-number model and its testbenches
# ============================================================================

MODEL_BUILD     := build/model
MODEL_PACKAGES  := model/model_random.sv model/model_params.sv
MODEL_BLOCKS    := $(MODEL_PACKAGES) model/driver_switch.sv model/cdac.sv \
                   model/comparator.sv rtl/sar_ctrl.sv model/converter.sv
MODEL_VERILATOR := verilator --binary --timing --timescale 1ns/1ps --build-jobs 1
MODEL_ICARUS    := iverilog -g2012

.PHONY: model model-clean

model: $(MODEL_BUILD)/model_run $(MODEL_BUILD)/logic_tb $(MODEL_BUILD)/reset_tb.vvp \
       $(MODEL_BUILD)/random_tb $(MODEL_BUILD)/random_tb.vvp

model-clean:
	rm -rf $(MODEL_BUILD)

# ----------------------------------------------------------------------------
# Verilator
# ----------------------------------------------------------------------------
# Each binary is built in its own object folder and copied out, and the log
# is printed only when the build fails.

define model_verilate
	rm -rf $@ $@.obj
	mkdir -p $(MODEL_BUILD)
	$(MODEL_VERILATOR) --top-module $(notdir $@) --Mdir $@.obj -o $(notdir $@) $^ \
	    > $@.log 2>&1 || { tail -n 40 $@.log; exit 1; }
	cp $@.obj/$(notdir $@) $@
endef

$(MODEL_BUILD)/model_run: $(MODEL_BLOCKS) model/model_run.sv
	$(model_verilate)

$(MODEL_BUILD)/logic_tb: $(MODEL_BLOCKS) model/logic_tb.sv
	$(model_verilate)

$(MODEL_BUILD)/random_tb: model/model_random.sv model/random_tb.sv
	$(model_verilate)

# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

$(MODEL_BUILD)/reset_tb.vvp: model/model_random.sv rtl/sar_ctrl.sv model/reset_tb.sv
	mkdir -p $(MODEL_BUILD)
	$(MODEL_ICARUS) -o $@ $^

$(MODEL_BUILD)/random_tb.vvp: model/model_random.sv model/random_tb.sv
	mkdir -p $(MODEL_BUILD)
	$(MODEL_ICARUS) -o $@ $^
