// gorkey model parameter file reader

// Reads every "key index value" or "key value" line of the parameter file.
// A block calls take() for the keys it owns, and the file must hold them all.
function automatic string gorkey_param_path();
    string path;
    if (!$value$plusargs("gorkey_params=%s", path))
        path = "gorkey_model.params";
    return path;
endfunction
