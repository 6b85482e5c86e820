"""Views of the written libraries for other tools: Verilog models with specify blocks, and the SDF of
the mapped test design."""
