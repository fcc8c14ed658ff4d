# ============================================================================
# plots.mk   datasheet curves
# ============================================================================

SIGNOFF_SPEC ?= build/signoff/rivet/spec
STEP_SIZES   := 0.1,0.2,0.3,0.5,0.7,0.85
SWEEP_CORES  ?= $(shell nproc)

.PHONY: settling-sweep plots

# Settling error 45 ns after steps of 0.1 V up to the whole 0.15 to 1.0 V
# range, rising and falling
settling-sweep: all
	for corner in typical slow_hot; do \
	    signoff sim signoff/rivet.toml settle --corner $$corner --at step_low=0.15 \
	        --at step_up=0,1 --at step_size=$(STEP_SIZES) --at track_ns=45 -j $(SWEEP_CORES) \
	        --out build/settling_sweep/$$corner || exit 1; \
	done

# Drawn from the runs of a whole sign-off and of the sweep; gnuplot comes
# from Debian's package
plots:
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	tclsh scripts/plots.tcl $(SIGNOFF_SPEC) build/settling_sweep doc
