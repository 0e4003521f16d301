# clock tree on the clock pins only

# cs_n reaches the counter's and shift register's reset pins through the frame clear gate, and
# the tree builder would take those pins for clock sinks and balance them against the word
# register with a few hundred delay buffers. The clear is timed as data (recovery, removal and
# the hold race at the word register), so it needs no tree.
set_cts_config -skip_nets frame_clear_n
