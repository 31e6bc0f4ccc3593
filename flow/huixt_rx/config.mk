export DESIGN_NAME = huixt_rx

# Hold repair aims 50 ps above the 0.1 ns that din must keep from its pin, because routing and the
# fast corner's minimum RC took up to 14 ps off a repaired path.
export HOLD_SLACK_MARGIN = 0.15

include $(dir $(DESIGN_CONFIG))../common.mk
