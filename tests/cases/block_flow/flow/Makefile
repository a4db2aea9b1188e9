# stand-in for the OpenROAD flow scripts in tests/test_block_flow.py. synth fails when
# AVROW_STUB_FAIL is synth, and when AVROW_STUB_HOLD names a FIFO, synth writes synth.started
# and waits for a line on it. A failed synth writes slang's error line only to the full log
# that YOSYS_FLAGS names (-l), as yosys does at -v 3.
RESULTS = $(WORK_HOME)/results/ihp-sg13g2/dds/base
LOGS = $(WORK_HOME)/logs/ihp-sg13g2/dds/base
FULL_LOG = $(filter %.log,$(YOSYS_FLAGS))

.PHONY: clean_synth synth clean_floorplan clean_place clean_cts clean_route clean_finish finish

clean_synth:
	rm -f $(RESULTS)/1_synth.odb $(RESULTS)/1_2_yosys.v $(LOGS)/1_*

synth: $(RESULTS)/1_2_yosys.v

# finish synthesises first when the netlist is missing, as the real flow does
$(RESULTS)/1_2_yosys.v:
	mkdir -p $(RESULTS) $(LOGS)
	@if [ -n "$$AVROW_STUB_HOLD" ]; then echo synth > $(WORK_HOME)/synth.started; read line < "$$AVROW_STUB_HOLD"; fi
	@if [ "$$AVROW_STUB_FAIL" = synth ]; then \
	  printf '5. Executing SLANG frontend.\nERROR: Design elaboration failed; see full log for details\n' > $(LOGS)/1_1_yosys_canonicalize.log; \
	  if [ -n "$(FULL_LOG)" ]; then printf '5. Executing SLANG frontend.\n../../../../block/dds/rtl/dds.sv:12:5: error: expected \047;\047\n' > "$(FULL_LOG)"; fi; \
	  echo "stub flow: syntax error in dds.sv" >&2; exit 1; \
	fi
	echo new > $(RESULTS)/1_synth.odb
	echo new > $@

clean_floorplan clean_place clean_cts clean_route:
	@:

clean_finish:
	rm -f $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds $(RESULTS)/6_final.v $(RESULTS)/6_final.spef

finish: $(RESULTS)/1_2_yosys.v
	echo new > $(RESULTS)/6_final.odb
	echo new > $(RESULTS)/6_final.gds
	echo new > $(RESULTS)/6_final.v
	echo new > $(RESULTS)/6_final.spef
