# Word clock gate before the tree

# Keep the word clock's inverter whole. The stock step clones every clock inverter next to its
# registers, which leaves the generated clock on a net with no sinks and the registers on
# clones that carry no clock.
set_dont_touch [get_cells wordclk.word_gate]
