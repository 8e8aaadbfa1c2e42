"""guidedot-rom: multi-emitter BiCMOS ROM leaf cells and macro for IHP SG13G2."""
