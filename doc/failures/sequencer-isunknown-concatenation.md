# Sequencer: unknown check on a concatenation

On the synthesised netlist, the testbench flagged every check as an unknown output although the printed values held no x or z. Icarus 13 returned true for `$isunknown({AR, DR, flags})` when the vectors were driven by cell outputs, while each vector on its own tested known.

The bench now tests AR, DR and the flags with one `$isunknown` each. The RTL run was not affected.
