Design notes
============

Each entry is a failure met while designing, with its cause and the fix that stands in the design now.
