* ---------------------------------------------------------------------------
* stress_block_include.spice : the block of stress_block_hier.spice by include
* ---------------------------------------------------------------------------

.include stress_block_hier.spice
