# ------------------------------------------------------------------
# Makefile  JUNCO netlists, tests and sign-off
# ------------------------------------------------------------------

CELLS    := junco_ota junco_replica junco_bias junco_capbank
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM   := xschem -n -s -q -x --rcfile xschemrc
HOMEDIR  := $(if $(HOME),$(HOME),/tmp)

.PHONY: all netlists test unit signoff clean

# ------------------------------------------------------------------ default
all: netlists
	signoff sim signoff/junco.toml function --corner tt

# ------------------------------------------------------------------ netlists
netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the .subckt line is checked
build/xschem/%.spice: xschem/%.sch xschem/xschemrc | build/xschem $(HOMEDIR)/.xschem
	cd xschem && $(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	grep -q '^\.subckt $* ' $@

build/xschem $(HOMEDIR)/.xschem:
	mkdir -p $@

# ------------------------------------------------------------------ tests
test: netlists unit signoff

unit:
	tclsh tests/measure.test

signoff: netlists
	@for config in $(CONFIGS); do \
	    echo "==== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# ------------------------------------------------------------------ recorded runs
# Runs outside CI whose figures the design review record quotes; each leaves
# its printout in build/records.
SIM := signoff sim signoff/junco.toml

.PHONY: records
records: netlists
	mkdir -p build/records
	$(SIM) function_code15 function_ramp15 --corner tt --out build/records/function15_tt \
	    | tee build/records/function15_tt.txt
	$(SIM) function_code15 function_ramp15 --corner ff --at vdd=1.62 --at temp=-20 \
	    --out build/records/function15_ff_cold | tee build/records/function15_ff_cold.txt
	$(SIM) cell_im3 --corner tt --samples 0 --at tone=0.1,0.05 --out build/records/cell_im3_half \
	    | tee build/records/cell_im3_half.txt
	$(SIM) powerdown --corner ff --at plant=4u --out build/records/powerdown_planted \
	    | tee build/records/powerdown_planted.txt
	$(SIM) im3 cell_im3 --corner ss --samples 0 --at vcm=1.14,1.26 --out build/records/vcm_limits \
	    | tee build/records/vcm_limits.txt
	$(SIM) cmfb_levels --corner tt,ss,ff --samples 20 --out build/records/cmfb_levels \
	    | tee build/records/cmfb_levels.txt

# ------------------------------------------------------------------ mismatch records
# 100-sample distributions of the cell's auxiliary gain at tt and ff.
.PHONY: mismatch
mismatch: netlists
	mkdir -p build/records
	$(SIM) cell_im3 --corner tt --samples 100 -j 2 --out build/records/cell_im3_mismatch_tt \
	    | tee build/records/cell_im3_mismatch_tt.txt
	$(SIM) cell_im3 --corner ff --samples 100 -j 2 --out build/records/cell_im3_mismatch_ff \
	    | tee build/records/cell_im3_mismatch_ff.txt
