# a kit that this machine does not have
set kit nokit
