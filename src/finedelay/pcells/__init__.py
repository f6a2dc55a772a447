"""finedelay's primitives, each a draw function and a PCell of the same geometry."""
