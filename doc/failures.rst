Design failures
===============

Each entry is a failure met while designing Kedrin, with its cause and the fix taken. A limit that is still missed lists each attempt at it.

