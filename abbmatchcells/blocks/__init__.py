# Blocks built from the primitives
