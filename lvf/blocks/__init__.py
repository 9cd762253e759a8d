"""The converter's blocks, one folder each: the reference schematic of a lab and its benches."""
