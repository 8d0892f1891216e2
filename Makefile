# ------------------------------------------------------------------------
# Makefile   build, test and sign-off targets of wuxcor
# ------------------------------------------------------------------------

WUXCOR  = bin/wuxcor
CORNER  = tt
CELLS   = inv_1 buf_2 nand2_1 nand3_2 mux2_1 clkbuf_8
BUILT   = build/lib/hd/$(CORNER).lib

export TMPDIR ?= /tmp

.PHONY: demo models check test signoff bench between clean

# Main job: the default cells characterised afresh at tt
demo: $(BUILT)

$(BUILT): src/*.tcl decks/*.sp
	$(WUXCOR) liberty -cells "$(CELLS)" -corner $(CORNER) -out $@

# Committed library, rebuilt whole
models:
	$(WUXCOR) liberty -cells "$(CELLS)" -corner $(CORNER) -out lib/hd/$(CORNER).lib

# Tests on the library just built, then sign-off of it
check: test signoff

test: $(BUILT)
	WUXCOR_LIB=$(BUILT) tclsh tests/all.tcl

signoff: $(BUILT)
	signoff run signoff/hd.toml

# Speed of one session per arc against one process per point
bench:
	$(WUXCOR) speed -cell inv_1 -corner $(CORNER) -report reports/speed.txt

# Table error between grid points of the cells that drive and feed the victim
between:
	$(WUXCOR) between -cells "inv_1 nand3_2" -corner $(CORNER) -lib lib/hd/$(CORNER).lib -report reports/between.txt

clean:
	rm -rf build
