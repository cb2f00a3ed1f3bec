# Stand-in for the OpenROAD flow's Makefile in the flow script's tests. FAKE_FAULT picks what goes
# wrong: make (a step fails), odb (no routed database), fast_liberty (no fast corner) or timing
# (files that the timing session cannot read).
RESULTS := $(WORK_HOME)/results/ihp-sg13g2/jabrio_logic/base
STAND_IN := $(abspath $(firstword $(MAKEFILE_LIST)))

print-SLOW_LIB_FILES:
	@echo "SLOW_LIB_FILES: $(STAND_IN)"

print-FAST_LIB_FILES:
	@echo "FAST_LIB_FILES: $(if $(filter fast_liberty,$(FAKE_FAULT)),,$(STAND_IN))"

finish:
	@test "$(FAKE_FAULT)" != make || { echo "[ERROR GPL-0302] stand-in step failed"; exit 2; }
	@mkdir -p $(RESULTS)
	@echo "not a database" > $(RESULTS)/6_final.spef
	@echo "not a layout" > $(RESULTS)/6_final.gds
	@test "$(FAKE_FAULT)" = odb || echo "not a database" > $(RESULTS)/6_final.odb
