RTL_SOURCES := rtl/sikor_mash.sv rtl/sikor_ratio.sv rtl/sikor_hold.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: cosim rtl

# COSIM MODEL
cosim: build/cosim/sikor_cosim.vvp

build/cosim/sikor_cosim.vvp: rtl/sikor_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -s sikor_cosim -o $@ $^

# RTL TESTBENCH
build/rtl/tb_mash.vvp: rtl/tb_mash.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -s tb_mash -o $@ $^

rtl: build/rtl/tb_mash.vvp
	vvp -n $< > build/rtl/tb_mash.log; status=$$?; cat build/rtl/tb_mash.log; \
	  [ $$status -eq 0 ] && grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/tb_mash.log
