# the six-channel sequencer of culvert_mixer_iq, on the same die, constraints and corners as the four-channel one
include $(dir $(DESIGN_CONFIG))config.mk

export DESIGN_NICKNAME = culvert_sequencer_iq
export VERILOG_TOP_PARAMS = CHANNELS 6
