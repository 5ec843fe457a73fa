# Output buffer mirror sized against the wrong reference

`output_buffer` was designed before `cml_buffer` existed and assumed a 4/2 um `nbias` diode.
The diode in `cml_buffer` is 4/1 um, so the buffer's 4/2 um mirror leg would have carried about
half of its 20 uA, and each follower about 100 uA instead of 200 uA. That lowers gm below the
1.5 mS needed for settling.

The buffer's mirror leg and the noise bench's own diode are now 4/1 um, the size of the
reference in `cml_buffer`.
