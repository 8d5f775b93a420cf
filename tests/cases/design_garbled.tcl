# A design description that does not return a dict.
set design {name fdfc_ota load}
