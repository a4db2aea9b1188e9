# stand-in for the OpenROAD flow scripts in tests/test_block_flow.py. synth fails when
# AVROW_STUB_FAIL is synth, and when AVROW_STUB_HOLD names a FIFO, synth writes synth.started
# and waits for a line on it.
RESULTS = $(WORK_HOME)/results/ihp-sg13g2/dds/base

.PHONY: clean_synth synth clean_floorplan clean_place clean_cts clean_route clean_finish finish

clean_synth:
	rm -f $(RESULTS)/1_synth.odb $(RESULTS)/1_2_yosys.v

synth:
	mkdir -p $(RESULTS)
	@if [ -n "$$AVROW_STUB_HOLD" ]; then echo synth > $(WORK_HOME)/synth.started; read line < "$$AVROW_STUB_HOLD"; fi
	@if [ "$$AVROW_STUB_FAIL" = synth ]; then echo "stub flow: syntax error in dds.sv" >&2; exit 1; fi
	echo new > $(RESULTS)/1_synth.odb
	echo new > $(RESULTS)/1_2_yosys.v

clean_floorplan clean_place clean_cts clean_route:
	@:

clean_finish:
	rm -f $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds $(RESULTS)/6_final.v

finish:
	echo new > $(RESULTS)/6_final.odb
	echo new > $(RESULTS)/6_final.gds
	echo new > $(RESULTS)/6_final.v
