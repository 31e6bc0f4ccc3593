export DESIGN_NAME = huixt_rx
include $(dir $(DESIGN_CONFIG))../common.mk
