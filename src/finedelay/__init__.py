"""finedelay: hold-fix, delay and clocking cells for IHP SG13G2."""
__version__ = "0.0.1"
