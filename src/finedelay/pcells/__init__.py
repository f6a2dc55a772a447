"""finedelay's own primitives (finedelay architecture §7).

Each primitive is a draw_* function that puts its shapes into a cell, which the assembler
calls, and a PCell of the same geometry in the KLayout library 'finedelay' (library.py).
"""
