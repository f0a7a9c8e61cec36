# Benches: a run started without the device models

## 1. Cause

The first clean-clone run of CI lost the model bench at ss_cold. One pulse run there logged "Unknown model type bsimcmg_va" and stopped on the first device. The lane bench starts two ngspice runs at once in one folder, and the shared runner rewrote the folder's .spiceinit before each run. A run that started while the other thread had just truncated the file read it empty and loaded no OSDI models.

## 2. Fix

The runner now writes .spiceinit only when its text differs, through a temporary file that replaces it in one step, so a run never reads it half written. A log that names an unknown model type now fails the run by itself too. A test writes and reads the file from eight threads at once.
