export DESIGN_NAME = huixt_tx
include $(dir $(DESIGN_CONFIG))../common.mk
