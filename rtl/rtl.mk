# Wake sequencer for co-simulation: included by the top Makefile, run from the project's root.
#
#   make rtl    compiles rtl/wake_seq.sv into build/rtl/wake_seq.vvp, the Icarus image that
#               ngspice's d_cosim loads through its "ivlng" shim (benches/wake_seq_cosim.inc).
#
# The shim runs the image in ngspice's own libvvp, which refuses an image from another Icarus
# version (a 12.0 image in the 13.0 library leaves every output at 0). So the image's version is
# checked against that library, and the build fails on a mismatch: then set IVERILOG to the
# matching compiler, or NGSPICE_LIBVVP to the library that ngspice loads.
# wake_seq is the only root module: the shim takes the first root module's ports as the d_cosim
# ports (inputs, then outputs, in declaration order).
# Include this file after the top Makefile's first target, or `rtl` becomes the default goal.

IVERILOG ?= iverilog
NGSPICE_LIBVVP ?= /usr/local/lib/ngspice/libvvp.so
RTL_BUILD := build/rtl
RTL_VVP := $(RTL_BUILD)/wake_seq.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): rtl/wake_seq.sv rtl/rtl.mk
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s wake_seq -o $@.tmp rtl/wake_seq.sv
	@version=$$(sed -n 's/^:ivl_version "\([^"]*\)".*/\1/p' $@.tmp); \
	if [ -z "$$version" ] || ! grep -aqF "$$version" $(NGSPICE_LIBVVP); then \
	    echo "rtl: the image is Icarus '$$version'; $(NGSPICE_LIBVVP) is missing or of another version" >&2; \
	    rm -f $@.tmp $@; exit 1; \
	fi
	mv $@.tmp $@
