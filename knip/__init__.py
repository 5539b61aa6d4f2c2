"""KNIP: first-stage divider cells for the IHP SG13G2 130 nm SiGe BiCMOS open PDK."""
