# The drawn slicer's trim DAC: every code on the extracted slicer, nominal devices, one corner after
# another (about 64 transients a corner).
.PHONY: trim-sweep

trim-sweep: extracted
	for corner in typ slow fast; do SIGNOFF_CORNER=$$corner python3 benches/slicer.py --trim-sweep || exit 1; done
