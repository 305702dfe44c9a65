# Design notes

Each entry is a design failure met while building the channel: what failed, its cause and its fix.

