STUDY := studies/second_review
RUN := $(STUDY)/run
RUN_DIR ?= build/second_review
export RUN_DIR

CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: all cases fixes case1 case2 case3 regulation clamp pullup trend

all: cases fixes

cases: case1 case2 case3 regulation

fixes: clamp pullup trend

case1:
	for corner in $(CORNERS); do $(RUN) $(STUDY)/case1_return.sp $$corner; done

# the case ramps to 3.6 V, so tt runs there as well as at its own 3.0 V
case2:
	for corner in $(CORNERS); do $(RUN) $(STUDY)/case2_late_bias.sp $$corner; done
	VDD=3.6 $(RUN) $(STUDY)/case2_late_bias.sp tt

# the other supply of each corner as well
case3:
	for corner in $(CORNERS); do $(RUN) $(STUDY)/case3_noload_start.sp $$corner; done
	VDD=2.4 $(RUN) $(STUDY)/case3_noload_start.sp tt
	VDD=3.6 $(RUN) $(STUDY)/case3_noload_start.sp tt
	VDD=3.6 $(RUN) $(STUDY)/case3_noload_start.sp ss_hot
	VDD=2.4 $(RUN) $(STUDY)/case3_noload_start.sp ff_hot

regulation:
	for corner in $(CORNERS); do for vdd in 2.4 3.6; do \
		VDD=$$vdd $(RUN) $(STUDY)/regulation_quiescent.sp $$corner; done; done

# clamp_vsg is the no-load source-gate voltage of each corner at its own supply
clamp:
	PARAMS="clamp_vsg=0.776" FIX=$(STUDY)/fix/ideal_clamp $(RUN) $(STUDY)/case1_return.sp tt
	PARAMS="clamp_vsg=0.996" FIX=$(STUDY)/fix/ideal_clamp $(RUN) $(STUDY)/case1_return.sp ss_cold
	PARAMS="clamp_vsg=0.617" FIX=$(STUDY)/fix/ideal_clamp $(RUN) $(STUDY)/case1_return.sp ss_hot
	PARAMS="clamp_vsg=0.486" FIX=$(STUDY)/fix/ideal_clamp $(RUN) $(STUDY)/case1_return.sp ff_hot

pullup:
	for corner in $(CORNERS); do FIX=$(STUDY)/fix/bias_pullup $(RUN) $(STUDY)/case2_late_bias.sp $$corner; done
	VDD=3.6 FIX=$(STUDY)/fix/bias_pullup $(RUN) $(STUDY)/case2_late_bias.sp tt
	for corner in $(CORNERS); do FIX=$(STUDY)/fix/bias_pullup $(RUN) $(STUDY)/case3_noload_start.sp $$corner; done
	FIX=$(STUDY)/fix/bias_pullup $(RUN) $(STUDY)/case1_return.sp ss_hot
	for corner in $(CORNERS); do for vdd in 2.4 3.6; do \
		VDD=$$vdd FIX=$(STUDY)/fix/bias_pullup $(RUN) $(STUDY)/regulation_quiescent.sp $$corner; done; done

trend:
	for corner in tt ss_hot ff_hot; do \
		PARAMS="ibias=10u" $(RUN) $(STUDY)/case3_noload_start.sp $$corner; \
		FIX=$(STUDY)/fix/cc_half $(RUN) $(STUDY)/case3_noload_start.sp $$corner; \
		PARAMS="ibias=10u" FIX=$(STUDY)/fix/cc_half $(RUN) $(STUDY)/case3_noload_start.sp $$corner; done
	for corner in ss_hot ff_hot; do FIX=$(STUDY)/fix/cc_half $(RUN) $(STUDY)/case1_return.sp $$corner; done
