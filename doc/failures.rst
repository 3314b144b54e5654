Design failures
===============

Every design failure found in simulation is noted here with what failed, its cause and its fix.
