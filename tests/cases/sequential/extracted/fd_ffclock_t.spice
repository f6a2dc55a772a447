* fd_ffclock_t: never simulated, the recipe is refused first
.subckt fd_ffclock_t CK D Q VDD VSS
.ends fd_ffclock_t
