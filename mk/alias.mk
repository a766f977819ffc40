# the alias tones at the three corners, outside CI, recorded for the datasheet
ALIAS_DIR := build/alias
ALIAS_CORNERS := tt ss_cold ff_hot
ALIAS_FIGURES := alias_200k_db alias_500k_db alias_2m_db alias_3m_db

.PHONY: alias

$(ALIAS_DIR)/%.txt: benches/alias.sp
	@mkdir -p $(ALIAS_DIR)
	$(SIGNOFF) sim $(CONFIG) alias --corner $* --samples 0 -j 1 --out $(ALIAS_DIR)/$* > $@ \
	    || { echo "alias: the run at $* failed, see $@"; rm -f $@; exit 1; }

alias: logic layout $(foreach corner,$(ALIAS_CORNERS),$(ALIAS_DIR)/$(corner).txt)
	@mkdir -p doc/tables
	@for corner in $(ALIAS_CORNERS); do \
	    for figure in $(ALIAS_FIGURES); do \
	        grep -Eq "$$figure=-?[0-9.eE+-]+" $(ALIAS_DIR)/$$corner.txt \
	            || { echo "alias: no $$figure in $(ALIAS_DIR)/$$corner.txt"; exit 1; }; \
	    done; \
	done
	{ echo "Alias response"; \
	  echo "=============="; \
	  echo; \
	  echo "Made by \`\`make alias\`\` at commit $$(git rev-parse --short HEAD): the alias bench, one run a corner"; \
	  echo "(signoff sim --samples 0, extracted core). Each tone above half the clock rate is read at"; \
	  echo "the bin it lands on, in dB relative to the 50 kHz gain."; \
	  echo; \
	  echo "========= ================== ================== ================== =================="; \
	  echo "corner    8.2 MHz at 200 kHz 7.5 MHz at 500 kHz 6 MHz at 2 MHz     11 MHz at 3 MHz"; \
	  echo "========= ================== ================== ================== =================="; \
	  for corner in $(ALIAS_CORNERS); do \
	    sed -n 's/^alias [a-z_]*: //p' $(ALIAS_DIR)/$$corner.txt | tr ',' '\n' | sed 's/^ *//' \
	      | awk -F= -v corner="$$corner" -v order="$(ALIAS_FIGURES)" \
	        'BEGIN { n = split(order, keys, " ") } { value[$$1] = $$2 } \
	         END { line = sprintf("%-9s", corner); for (i = 1; i <= n; i++) line = line sprintf(" %-18s", sprintf("%.2f", value[keys[i]])); sub(/ +$$/, "", line); print line }'; \
	  done; \
	  echo "========= ================== ================== ================== =================="; \
	} > doc/tables/alias.rst
	cat doc/tables/alias.rst
