# Design failures

Each entry is a failure met in simulation, with its cause and the fix.
