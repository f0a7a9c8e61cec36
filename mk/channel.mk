# ==============================================================================
# channel.mk : board channel bench and loss plot
# ==============================================================================

PYTHON ?= python3

.PHONY: channel channel-plot

channel:
	$(PYTHON) -m benches.channel

channel-plot:
	$(PYTHON) -m benches.channel --plot doc/channel_loss.png
