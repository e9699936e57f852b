Wake figure passed a release that gave no valid code
=====================================================

benches/read_dout.py gave a release with no code within 4 LSB the time to the next PD rise, or to the end of the run. For the first release of the wake bench that is 12 cycles, 2.000004 us, which prints as 2 and meets the 2.0 us row, so a converter that never woke could pass. A release with no valid code before the next power-down or the end of the run is now an error, the script exits non-zero and the row has no figure. The case wake_no_valid_code.txt in tests/cases holds such a release.
