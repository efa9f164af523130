# A run that found no PSP model

In a CI run the model bench at tt stopped on its first band-edge deck: ngspice reported the kit's
hv MOS models as an unknown model type psp103va and found no definition for the bias's pmos. The
other band-edge decks of the same folder ran. Every run rewrote the folder's .spiceinit, which
loads the kit's OSDI models, in place, and the decks of one folder start from several threads, so
this deck read the file while another thread had just emptied it.

Fix: bench/spice.py writes .spiceinit only when its text differs, through a scratch file that
replaces it whole.
