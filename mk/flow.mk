# The logic's two ends through the kit's stock OpenROAD flow, one after the other on two threads.
.PHONY: flow flow-huixt_tx flow-huixt_rx

flow: flow-huixt_tx flow-huixt_rx

flow-huixt_tx flow-huixt_rx: flow-%:
	flow/run_flow.sh $*
