// Parameter file of the converter model: one "name value" line each, other lines are skipped

package model_parameters;

    // A bench that steps the parameters names the new file here and has each model block load again
    string replacement = "";

    // Returns 0 when the file cannot be opened
    function automatic bit replace(input string name);
        int handle;
        handle = $fopen(name, "r");
        if (handle == 0) return 1'b0;
        $fclose(handle);
        replacement = name;
        return 1'b1;
    endfunction

    // The file named by +parameters=FILE, or its replacement
    function automatic string file_name();
        string name;
        if (replacement != "") return replacement;
        if (!$value$plusargs("parameters=%s", name))
            $fatal(1, "model: no +parameters=FILE given");
        return name;
    endfunction

    function automatic real lookup(string name);
        int     handle;
        string  line;
        string  key;
        real    value;
        handle = $fopen(file_name(), "r");
        if (handle == 0)
            $fatal(1, "model: cannot open %s", file_name());
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if ($sscanf(line, "%s %f", key, value) == 2 && key == name) begin
                $fclose(handle);
                return value;
            end
        end
        $fclose(handle);
        $fatal(1, "model: %s has no value for %s", file_name(), name);
        return 0.0;
    endfunction

endpackage
