# The drawn slicer's trim DAC: every code on the extracted slicer in the lane's deck (clock path, pad,
# rx_term, rx_vref), nominal devices, one corner after another, about 4 CPU minutes each. Tables in
# build/runs/<corner>/slicer_trim_sweep/sweep.json.
.PHONY: trim-sweep

trim-sweep: extracted
	for corner in typ slow fast; do SIGNOFF_CORNER=$$corner python3 benches/slicer.py --trim-sweep || exit 1; done
