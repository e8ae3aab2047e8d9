# ------------------------------------------------------------------------------
# devices.mk    nmos gm/Id sweeps to the device table
# ------------------------------------------------------------------------------
#
# From the project root, on its own or included by the top Makefile:
#   make -f devices.mk device-table
# Needs PDK_ROOT (the IHP kit), ngspice with the kit's OSDI models and python3
# with numpy.

DEVICES_MK     := devices.mk
DEVICES_SCRIPT := measure/devices.py
DEVICES_DECK   := benches/device/nmos_gmid.sp
DEVICES_BUILD  := build/devices
DEVICES_TABLE  := doc/device_table.rst
DEVICES_JOBS   ?= 4

NGSPICE ?= ngspice
PYTHON3 ?= python3

# Keep the includer's default goal: this fragment must not take it over.
devices_saved_goal := $(.DEFAULT_GOAL)

.PHONY: device-table device-table-clean

device-table: $(DEVICES_TABLE)

$(DEVICES_TABLE): $(DEVICES_SCRIPT) $(DEVICES_DECK) $(DEVICES_MK)
	$(PYTHON3) $(DEVICES_SCRIPT) --deck $(DEVICES_DECK) --build $(DEVICES_BUILD) \
	  --ngspice $(NGSPICE) --jobs $(DEVICES_JOBS) \
	  --made-by "make -f $(DEVICES_MK) device-table" -o $@

# The table itself is committed and stays.
device-table-clean:
	rm -rf $(DEVICES_BUILD)

ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(devices_saved_goal)
endif
