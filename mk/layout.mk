MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: build/layout/ota.gds

# magic keeps running at its prompt after a script error, so stdin is closed and the gds is checked
build/layout/ota.gds: layout/ota.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null > build/layout/ota.log 2>&1
	@test -s $@ || (cat build/layout/ota.log; echo "error: $@ was not written"; exit 1)
