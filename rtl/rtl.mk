RTL_SOURCES := rtl/sikor_mash.sv rtl/sikor_ratio.sv rtl/sikor_count.sv rtl/sikor_watchdog.sv \
               rtl/sikor_lockdet.sv rtl/sikor_trim.sv rtl/sikor_seq.sv rtl/sikor_logic.sv
IVERILOG := iverilog -g2012 -Wall
QUICK_BENCHES := tb_mash tb_reset
LOGIC_BENCHES := $(QUICK_BENCHES) tb_logic
BENCH_LINE := ^[0-9]+ passed, [0-9]+ failed$$

.PHONY: cosim rtl logic-bench

# COSIM MODEL
cosim: build/cosim/sikor_cosim.vvp

build/cosim/sikor_cosim.vvp: rtl/sikor_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -s sikor_cosim -o $@ $^

# TESTBENCHES
# BENCH_FOLDER and BENCH_BUILD let the tests run the recipe on their own small benches.
BENCH_FOLDER ?= rtl
BENCH_BUILD ?= build/rtl

$(BENCH_BUILD)/%.vvp: $(BENCH_FOLDER)/%.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -s $* -o $@ $^

# Runs the named benches one after the other and sums their failed checks. A bench that
# exits non-zero or prints no closing count of its checks makes the run fail, so that it
# never reads as zero failures.
define run_benches
	@total=0; broken=0; \
	for bench in $(1); do \
	  log=$(BENCH_BUILD)/$$bench.log; \
	  vvp -n $(BENCH_BUILD)/$$bench.vvp > $$log 2>&1; status=$$?; \
	  line=$$(grep -E '$(BENCH_LINE)' $$log | tail -n 1); \
	  passed=$${line%% passed*}; failed=$${line#*, }; failed=$${failed%% failed}; \
	  if [ $$status -ne 0 ] || [ -z "$$line" ] || [ "$$passed" -eq 0 ]; then \
	    echo "$$bench gave no count of passed checks (exit $$status, see $$log)"; broken=1; continue; \
	  fi; \
	  grep '^FAIL' $$log; \
	  echo "$$bench: $$line"; total=$$((total + failed)); \
	done; \
	[ $$broken -eq 0 ] || exit 1
endef

# Modulator and reset benches, a few seconds
rtl: $(QUICK_BENCHES:%=$(BENCH_BUILD)/%.vvp)
	$(call run_benches,$(QUICK_BENCHES)); \
	[ $$total -eq 0 ]

# Every logic bench, for the sign-off row logic_failures
logic-bench: $(LOGIC_BENCHES:%=$(BENCH_BUILD)/%.vvp)
	$(call run_benches,$(LOGIC_BENCHES)); \
	echo "failures = $$total"
