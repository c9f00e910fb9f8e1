# Parameter file without any cell
