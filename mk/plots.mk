# ============================================================================
# plots.mk   datasheet curves
# ============================================================================

SIGNOFF_SPEC ?= build/signoff/rivet/spec
STEP_SIZES   := 0.1,0.2,0.3,0.5,0.7,0.85
SWEEP_CORES  ?= $(shell nproc)

.PHONY: settling-sweep plots

# Settling error 45 ns after steps of 0.1 V up to the whole 0.15 to 1.0 V
# range, rising and falling. signoff sim exits with 1 when a step misses a
# row, which large steps at slow_hot do by design, so the sweep goes on, and
# plots fails on any point without a figure.
settling-sweep: all
	for corner in typical slow_hot; do \
	    signoff sim signoff/rivet.toml settle --corner $$corner --at step_low=0.15 \
	        --at step_up=0,1 --at step_size=$(STEP_SIZES) --at track_ns=45 -j $(SWEEP_CORES) \
	        --out build/settling_sweep/$$corner; \
	    test -d build/settling_sweep/$$corner/spec/settle || exit 1; \
	done

# Drawn from the runs of a whole sign-off and of the sweep; gnuplot comes
# from Debian's package
plots:
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	STEP_SIZES=$(STEP_SIZES) tclsh scripts/plots.tcl $(SIGNOFF_SPEC) build/settling_sweep doc
