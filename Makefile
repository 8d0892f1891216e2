# ------------------------------------------------------------------------
# Makefile   build, test and sign-off targets of wuxcor
# ------------------------------------------------------------------------

WUXCOR  = bin/wuxcor
CORNER  = tt
MACRO   = sky130_sram_1kbyte_1rw1r_32x256_8
CELLS   = inv_1 buf_2 nand2_1 nand3_2 mux2_1 clkbuf_8 dfxtp_1
PINS    = din0[3] addr0[2] csb0

# CI rebuilds these samples afresh and compares them with the committed samples: one cell
# of each kind that the generator writes and the cells that Yosys's mapping needs, and the
# din0[3] stage, each on the first, a middle and the last index of every table axis
SAMPLE_CELLS = inv_1 buf_2 nand2_1 mux2_1 dfxtp_1
SAMPLE_PINS  = din0[3]
SAMPLE_FIT   = -length 100 -spacing 0.28 -matched 0
FIT          = din0_3_$(CORNER).txt

OTHER_CORNERS = ss ff

HD      = lib/hd/$(CORNER).lib
STAGES  = lib/pins/$(MACRO)_$(CORNER).lib
CURVES  = lib/pins/$(MACRO)_$(CORNER).curves

# The noise immunity curve that CI rebuilds into the stage sample, at four widths of the list
SAMPLE_CURVE = -pins "din0[3]" -polarity low -sample 1
SAMPLE_STAGES = $(MACRO)_$(CORNER)

export TMPDIR ?= /tmp

.PHONY: demo models hd stages stage_sample hd_sample fit sample check test signoff bench between between_constraints correlate delay_report glitch tolerance tolerance_timing ci_budget clean

# Main job: the default cells and the default macro's pin stages afresh, then the route
# that couples most, its Miller factors, and its correlation on the fresh libraries with
# the committed fit
demo:
	$(WUXCOR) liberty -cells "$(CELLS)" -corner $(CORNER) -out build/$(HD)
	$(WUXCOR) bench -macro $(MACRO) -pins "$(PINS)" -corner $(CORNER) -lib build/$(STAGES)
	$(WUXCOR) route -length 600 -spacing 0.21 -corner $(CORNER)
	$(WUXCOR) delay -length 600 -spacing 0.21 -corner $(CORNER)
	$(WUXCOR) correlate -length 600 -spacing 0.21 -corner $(CORNER) -hd_lib build/$(HD) \
	    -stage_lib build/$(STAGES) -report build/reports/correlate_L600_S0p21_$(CORNER).txt

# Committed libraries, rebuilt whole, and the committed samples
models:
	$(MAKE) hd
	$(MAKE) stages
	$(MAKE) fit

# The committed hd library, rebuilt whole, then its committed sample
hd:
	$(WUXCOR) liberty -cells "$(CELLS)" -corner $(CORNER) -out $(HD)
	$(MAKE) hd_sample

# The committed stage library, one cell per distinct stage with the noise immunity curves of
# each, the curve file and the pin table, then the committed stage sample
stages:
	$(WUXCOR) bench -macro $(MACRO) -pins "$(PINS)" -corner $(CORNER) -characterize ""
	$(WUXCOR) immunity -pins "$(PINS)" -corner $(CORNER) -out $(CURVES)
	$(WUXCOR) bench -macro $(MACRO) -pins "$(PINS)" -corner $(CORNER) -lib $(STAGES) -curves $(CURVES)
	$(MAKE) stage_sample

# The committed stage sample with its one curve
stage_sample:
	$(WUXCOR) bench -macro $(MACRO) -pins "$(PINS)" -corner $(CORNER) -characterize ""
	$(WUXCOR) immunity $(SAMPLE_CURVE) -corner $(CORNER) -out lib/pins/sample/$(SAMPLE_STAGES).curves
	$(WUXCOR) bench -macro $(MACRO) -pins "$(PINS)" -corner $(CORNER) -characterize "$(SAMPLE_PINS)" -sample 1 \
	    -lib lib/pins/sample/$(SAMPLE_STAGES).lib -curves lib/pins/sample/$(SAMPLE_STAGES).curves

# The committed sample of the hd library
hd_sample:
	$(WUXCOR) liberty -cells "$(SAMPLE_CELLS)" -corner $(CORNER) -sample 1 -out lib/hd/sample/$(CORNER).lib

# The committed Miller-factor tables, whole and the sample, from the delay runs of the
# training routes; runs already finished in the work folder are reused
fit:
	$(WUXCOR) fit -corner $(CORNER) -out lib/fit/$(FIT) -report reports/fit_$(CORNER).txt
	$(WUXCOR) fit -corner $(CORNER) $(SAMPLE_FIT) -out lib/fit/sample/$(FIT)

# Fresh sample, stage netlists and launch paths at every corner, and the CI routes: all 23
# routes at tt (the correlate benches run the 8 unseen ones, the glitch bench all), and the
# one that couples most at every corner for the delay bench; the fit sample draws its own
sample:
	$(WUXCOR) liberty -cells "$(SAMPLE_CELLS)" -corner $(CORNER) -sample 1 -out build/lib/hd/sample/$(CORNER).lib
	$(WUXCOR) bench -macro $(MACRO) -pins "$(PINS)" -corner $(CORNER) -characterize ""
	$(WUXCOR) immunity $(SAMPLE_CURVE) -corner $(CORNER) -out build/lib/pins/sample/$(SAMPLE_STAGES).curves
	$(WUXCOR) bench -macro $(MACRO) -pins "$(PINS)" -corner $(CORNER) -characterize "$(SAMPLE_PINS)" -sample 1 \
	    -lib build/lib/pins/sample/$(SAMPLE_STAGES).lib -curves build/lib/pins/sample/$(SAMPLE_STAGES).curves
	for corner in $(OTHER_CORNERS); do \
	    $(WUXCOR) bench -macro $(MACRO) -pins "$(PINS)" -corner $$corner -characterize "" || exit 1; \
	done
	$(WUXCOR) route -routes all -corner $(CORNER)
	for corner in $(OTHER_CORNERS); do \
	    $(WUXCOR) route -length 600 -spacing 0.21 -corner $$corner || exit 1; \
	done
	$(WUXCOR) fit -corner $(CORNER) $(SAMPLE_FIT) -out build/lib/fit/sample/$(FIT)

# Tests, then sign-off of the committed libraries against the fresh sample
check: sample
	$(MAKE) -k test signoff

# The library tests read the fresh sample, the others the committed library
test:
	WUXCOR_SAMPLE=build/lib/hd/sample/$(CORNER).lib WUXCOR_LIB=$(HD) tclsh tests/all.tcl

signoff:
	signoff run signoff/hd.toml
	signoff run signoff/sram_pins.toml

# Speed: one session per arc against one process per point, and one session per route
# and edge against one process per mode
bench:
	$(WUXCOR) speed -cell inv_1 -corner $(CORNER) -report reports/speed.txt
	$(WUXCOR) delay_speed -length 600 -spacing 0.21 -corner $(CORNER) -report reports/delay_speed.txt

# The committed Miller-factor study over all 23 routes, with the placement sweep
delay_report:
	$(WUXCOR) delay -routes all -matched 1 -sweep unseen -corner $(CORNER) -report reports/delay_$(CORNER).txt

# The committed correlation report over the unseen routes
correlate:
	$(WUXCOR) correlate -routes unseen -corner $(CORNER) -report reports/correlate_$(CORNER).txt

# The committed glitch report: the crosstalk pulse of all three pins over all 23 routes, the
# noise immunity curves of the committed curve file (their runs reused from make stages)
# and the playback of the committed stage library's noise tables, in one file
glitch:
	mkdir -p build/reports
	$(WUXCOR) glitch -pin "$(PINS)" -routes all -corner $(CORNER) -scaled 1 -sweep 1 -report build/reports/glitch_pulse_$(CORNER).txt
	$(WUXCOR) immunity -pins "$(PINS)" -corner $(CORNER) -out build/reports/curves_$(CORNER).curves \
	    -report build/reports/glitch_curves_$(CORNER).txt
	cmp build/reports/curves_$(CORNER).curves $(CURVES)
	$(WUXCOR) playback -pins "$(PINS)" -corner $(CORNER) -report build/reports/glitch_playback_$(CORNER).txt
	cat build/reports/glitch_pulse_$(CORNER).txt build/reports/glitch_curves_$(CORNER).txt \
	    build/reports/glitch_playback_$(CORNER).txt > reports/glitch_$(CORNER).txt

# Table error between grid points of the cells that drive and feed the victim
between:
	$(WUXCOR) between -cells "inv_1 nand3_2" -corner $(CORNER) -lib $(HD) -report reports/between.txt

# Setup and hold tables between grid points: every interval of every setup and hold table of
# the committed hd library (dfxtp_1) and stage library (each stage cell)
between_constraints:
	mkdir -p build/reports
	$(WUXCOR) between_constraints -lib $(HD) -corner $(CORNER) -points all -report build/reports/between_constraints_hd_$(CORNER).txt
	$(WUXCOR) between_constraints -lib $(STAGES) -corner $(CORNER) -points all -report build/reports/between_constraints_stages_$(CORNER).txt
	{ cat build/reports/between_constraints_hd_$(CORNER).txt; echo; \
	  cat build/reports/between_constraints_stages_$(CORNER).txt; } > reports/between_constraints_$(CORNER).txt

# Convergence study of the simulator options, from the run folders of make models (the whole
# grids' sessions), make sample, make test and make correlate; the window and step part of
# the report stays as it is
tolerance:
	mkdir -p build/reports
	$(WUXCOR) tolerance -corner $(CORNER) -report build/reports/tolerance_options.txt
	sed -n '/^Window and step of the timed deck kinds/,$$p' reports/tolerance.txt > build/reports/tolerance_timing.txt
	{ cat build/reports/tolerance_options.txt; echo; cat build/reports/tolerance_timing.txt; } > reports/tolerance.txt

# Window and step of the timed deck kinds, from the run folders of make delay_report, make
# correlate, make glitch and the curve sample of make sample; the options part of the report
# stays as it is
tolerance_timing:
	mkdir -p build/reports
	$(WUXCOR) tolerance -part timing -corner $(CORNER) -report build/reports/tolerance_timing.txt
	awk '/^Window and step of the timed deck kinds/ {exit} {line[n++] = $$0} \
	    END {while (n > 0 && line[n - 1] == "") n--; for (i = 0; i < n; i++) print line[i]}' \
	    reports/tolerance.txt > build/reports/tolerance_options.txt
	{ cat build/reports/tolerance_options.txt; echo; cat build/reports/tolerance_timing.txt; } > reports/tolerance.txt

# CI time by step from a .ci/run log: make ci_budget LOG=FILE RUN="how the run was made",
# with BEFORE=FILE an earlier budget whose seconds go beside the new ones
ci_budget:
	@test -n "$(LOG)" -a -n "$(RUN)" || { echo "give LOG=FILE and RUN=DESCRIPTION"; exit 1; }
	tclsh tests/ci_budget.tcl $(LOG) "$(RUN)" $(BEFORE) > reports/ci_budget.txt.new
	mv reports/ci_budget.txt.new reports/ci_budget.txt

clean:
	rm -rf build
