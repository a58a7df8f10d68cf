LIBERTY_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
OUT ?= ../../build/static
CORNERS := typ_1p20V_25C slow_1p08V_125C

all: $(CORNERS:%=$(OUT)/%/fmax.txt)

$(OUT)/%/fmax.txt: multiplier.v synth.tcl fmax.tcl
	mkdir -p $(OUT)/$*
	LIBERTY=$(LIBERTY_DIR)/sg13g2_stdcell_$*.lib OUT=$(OUT)/$* yosys -q -c synth.tcl > $(OUT)/$*/synth.log
	LIBERTY=$(LIBERTY_DIR)/sg13g2_stdcell_$*.lib OUT=$(OUT)/$* sta -no_splash -exit fmax.tcl > $(OUT)/$*/sta.log
	grep '^fmax_mhz = ' $(OUT)/$*/sta.log > $@
	cat $@
