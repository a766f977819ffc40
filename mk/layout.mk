MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: build/layout/ota.gds

# magic keeps running at its prompt after a script error, so stdin is closed and the gds is checked
build/layout/ota.gds: layout/ota.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null > build/layout/ota.log 2>&1
	@test -s $@ || (cat build/layout/ota.log; echo "error: $@ was not written"; exit 1)

# picture for the layout note, drawn by KLayout's python module
.PHONY: layout-png-ota
layout-png-ota: build/layout/ota.gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/ota.gds doc/ota_layout.png 900
