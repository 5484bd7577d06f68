# RECEIVE CLOCK PATH
.PHONY: div2

# div2 releases over one input cycle at one corner through signoff
div2:
	signoff sim signoff/acaphi.toml div2 --corner $(CORNER)
