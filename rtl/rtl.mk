# ------------------------------------------------------------------------------
# rtl.mk  wake sequencer image for co-simulation
# ------------------------------------------------------------------------------
# Include this file after the top Makefile's first target, or `rtl` becomes the default goal.

IVERILOG ?= iverilog
NGSPICE_LIBVVP ?= /usr/local/lib/ngspice/libvvp.so
RTL_BUILD := build/rtl
RTL_VVP := $(RTL_BUILD)/wake_seq.vvp

# ---- Image
# wake_seq is the only root module: the shim takes the first root module's ports as the d_cosim
# ports (inputs, then outputs, in declaration order).
.PHONY: rtl
rtl: $(RTL_VVP)

# ngspice's own libvvp refuses an image from another Icarus version (a 12.0 image in the 13.0
# library leaves every output at 0): on a mismatch, set IVERILOG to the matching compiler, or
# NGSPICE_LIBVVP to the library that ngspice loads.
$(RTL_VVP): rtl/wake_seq.sv rtl/rtl.mk
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s wake_seq -o $@.tmp rtl/wake_seq.sv
	@version=$$(sed -n 's/^:ivl_version "\([^"]*\)".*/\1/p' $@.tmp); \
	if [ -z "$$version" ] || ! grep -aqF "$$version" $(NGSPICE_LIBVVP); then \
	    echo "rtl: the image is Icarus '$$version'; $(NGSPICE_LIBVVP) is missing or of another version" >&2; \
	    rm -f $@.tmp $@; exit 1; \
	fi
	mv $@.tmp $@
