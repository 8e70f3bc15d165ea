RTL_BUILD := build/rtl
IVLNG_FILES := /usr/local/lib/ngspice/ivlng.so /usr/local/lib/ngspice/ivlng.vpi /usr/local/lib/ngspice/libvvp.so

.PHONY: rtl logic-bench logic-reset

rtl: $(RTL_BUILD)/qtank_cal.vvp

# d_cosim loads the design through ivlng.so, which runs it in ngspice's own copy of libvvp.
$(RTL_BUILD)/qtank_cal.vvp: rtl/qtank_cal.sv
	@for file in $(IVLNG_FILES); do test -r $$file || { echo "missing $$file"; exit 1; }; done
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ rtl/qtank_cal.sv

$(RTL_BUILD)/qtank_cal_tb.vvp: rtl/qtank_cal_tb.sv rtl/qtank_cal.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s qtank_cal_tb -o $@ $^

$(RTL_BUILD)/qtank_cal_reset_tb.vvp: rtl/qtank_cal_reset_tb.sv rtl/qtank_cal.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s qtank_cal_reset_tb -o $@ $^

# a crash leaves no pass line, so the last line decides
logic-bench: $(RTL_BUILD)/qtank_cal_tb.vvp
	vvp -n $< | tee $(RTL_BUILD)/qtank_cal_tb.log
	tail -n 1 $(RTL_BUILD)/qtank_cal_tb.log | grep -qx 'BENCH PASS'

logic-reset: $(RTL_BUILD)/qtank_cal_reset_tb.vvp
	vvp -n $< | tee $(RTL_BUILD)/qtank_cal_reset_tb.log
	tail -n 1 $(RTL_BUILD)/qtank_cal_reset_tb.log | grep -qx 'BENCH PASS'
