Design failures
===============

Each entry is a failure met while designing or integrating a block, with its cause and the fix that
went in. Figures name the run that showed them.

